#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace udm {

using Coord = std::int32_t;  // nanometres

constexpr Coord grid = 5;

struct Point {
    Coord x = 0;
    Coord y = 0;
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
};

enum class Direction { input, output, inout };
enum class Use { signal, power, ground };

struct Port {
    std::string name;
    Direction direction = Direction::input;
    Use use = Use::signal;
    bool abutment = false;  // a rail that the row joins
};

struct Shape {
    std::string layer;
    std::vector<Point> points;  // closed outline, first point not repeated
    std::string net;
};

struct Pin {
    std::string net;
    std::string layer;
    Rect rect;
};

// a description that can't be turned into views; the message names the cell and the item
class DescriptionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Cell {
public:
    Cell(std::string name, int sites);

    const std::string& name() const { return name_; }
    int sites() const { return sites_; }
    Coord width() const;
    Coord height() const;

    void port(const std::string& name, Direction direction, Use use, bool abutment = false);
    void net(const std::string& name);

    void rect(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1,
              const std::string& net = "");
    void rect(const std::string& layer, const Rect& r, const std::string& net = "");
    void polygon(const std::string& layer, std::vector<Point> points, const std::string& net = "");
    void pin(const std::string& net, const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1);

    const std::vector<Port>& ports() const { return ports_; }
    const std::vector<std::string>& nets() const { return nets_; }
    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<Pin>& pins() const { return pins_; }

    const Port* find_port(const std::string& name) const;
    bool has_net(const std::string& name) const;

private:
    std::string name_;
    int sites_;
    std::vector<Port> ports_;
    std::vector<std::string> nets_;
    std::vector<Shape> shapes_;
    std::vector<Pin> pins_;
};

}  // namespace udm
