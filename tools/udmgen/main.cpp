#include "library.hpp"
#include "udm/writers.hpp"

#include <iostream>
#include <string>
#include <vector>

namespace {

int usage()
{
    std::cerr << "usage: udmgen [--out DIR] CELL...   (udmgen --list names the cells)\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string out = "build";
    std::vector<std::string> names;
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg == "--out" && i + 1 < argc) {
            out = argv[++i];
        } else if (arg == "--list") {
            for (const auto& entry : udm::library())
                std::cout << entry.name << "\n";
            return 0;
        } else if (!arg.empty() && arg[0] == '-') {
            return usage();
        } else {
            names.push_back(arg);
        }
    }
    if (names.empty())
        return usage();

    // refuse every unknown name before anything is written
    std::vector<const udm::Entry*> chosen;
    for (const auto& name : names) {
        const udm::Entry* found = nullptr;
        for (const auto& entry : udm::library())
            if (entry.name == name)
                found = &entry;
        if (!found) {
            std::cerr << "udmgen: no cell " << name << " in the library\n";
            return 1;
        }
        chosen.push_back(found);
    }

    int status = 0;
    for (const auto* entry : chosen) {
        try {
            udm::write_views(entry->build(), out);
            std::cout << "udmgen: " << entry->name << "\n";
        } catch (const udm::DescriptionError& e) {
            std::cerr << "udmgen: refused " << e.what() << "\n";
            status = 1;
        } catch (const std::exception& e) {
            std::cerr << "udmgen: " << entry->name << ": " << e.what() << "\n";
            status = 1;
        }
    }
    return status;
}
