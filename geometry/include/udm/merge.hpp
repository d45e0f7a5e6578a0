#pragma once

#include "udm/cell.hpp"

#include <boost/polygon/polygon.hpp>

#include <map>
#include <string>
#include <vector>

namespace udm {

using PolygonSet = boost::polygon::polygon_90_set_data<Coord>;

struct MergedCell {
    std::map<std::string, PolygonSet> layers;                          // by kit layer name
    std::map<std::string, std::map<std::string, PolygonSet>> nets;     // layer, then net
    PolygonSet on(const std::string& layer) const;
    PolygonSet on(const std::string& layer, const std::string& net) const;
};

// checks the description and merges every layer; throws DescriptionError naming cell and item
MergedCell merge(const Cell& cell);

// sorted, non-overlapping rectangles of a set
std::vector<Rect> rectangles(const PolygonSet& set);

// sorted outlines of a set, holes cut into the outline
std::vector<std::vector<Point>> outlines(const PolygonSet& set);

PolygonSet grown(const PolygonSet& set, Coord by);

// gate area (poly over diff) and diffusion area (diff beside the gates) that a net's li1
// reaches through licon1, in nm2; for the LEF antenna figures
struct AntennaArea {
    long long gate = 0;
    long long diff = 0;
};
AntennaArea antenna_area(const MergedCell& merged, const std::string& net);

}  // namespace udm
