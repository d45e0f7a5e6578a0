#pragma once

#include "udm/cell.hpp"
#include "udm/row.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace test {

inline std::string env_or(const char* name, const std::string& fallback)
{
    const char* v = std::getenv(name);
    return v && *v ? v : fallback;
}

inline std::string python() { return env_or("PYTHON_EXE", "/opt/eda/bin/python3"); }
inline std::string pdk_root() { return env_or("PDK_ROOT", "/opt/pdk"); }

inline std::filesystem::path fresh_dir(const std::string& name)
{
    const std::filesystem::path dir = std::filesystem::path(UDM_WORK_DIR) / name;
    std::filesystem::remove_all(dir);
    std::filesystem::create_directories(dir);
    return dir;
}

inline std::string read(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

// exit status of a shell command, its output in LOG
inline int run(const std::string& command, const std::filesystem::path& log)
{
    const std::string line = command + " > '" + log.string() + "' 2>&1";
    const int status = std::system(line.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

// two sites of row frame and an li1 pad for A
inline udm::Cell small_cell(const std::string& name = "t_small")
{
    udm::Cell cell(name, 2);
    cell.port("A", udm::Direction::input, udm::Use::signal);
    udm::row::supplies(cell);
    udm::row::frame(cell);
    cell.rect("li1", 270, 995, 440, 1325, "A");
    cell.pin("A", "li1", 270, 1105, 440, 1275);
    return cell;
}

}  // namespace test
