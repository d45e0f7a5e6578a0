#include "udm/writers.hpp"

#include <filesystem>
#include <fstream>

namespace fs = std::filesystem;

namespace udm {

namespace {

void save(const fs::path& path, const std::string& bytes)
{
    fs::create_directories(path.parent_path());
    const fs::path part = path.string() + ".part";
    {
        std::ofstream file(part, std::ios::binary | std::ios::trunc);
        file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
        if (!file)
            throw std::runtime_error("can't write " + part.string());
    }
    fs::rename(part, path);
}

}  // namespace

void write_views(const Cell& cell, const std::string& dir)
{
    const MergedCell merged = merge(cell);
    const std::string gds = gds_view(cell, merged);
    const std::string mag = mag_view(cell, merged);
    const std::string lef = lef_view(cell, merged);

    const fs::path root(dir);
    save(root / "gds" / (cell.name() + ".gds"), gds);
    save(root / "mag" / (cell.name() + ".mag"), mag);
    save(root / "lef" / (cell.name() + ".lef"), lef);
}

}  // namespace udm
