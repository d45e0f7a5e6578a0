import re

import boolean
from sequential import DEGRADE_PCT

GENERATOR = "tools/characterise/characterise.py liberty"
SUPPLY_PINS = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
               ("VPWR", "primary_power", "VPB")]
GROUND_RAILS = ("VGND", "VNB")


TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
PARTS = ("arcs", "constraints")
FF_KEYS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")


class LibertyError(ValueError):
    pass


def figure(value):
    return f"{value:.7g}"


def row(values):
    return ", ".join(figure(value) for value in values)


def table(kind, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}    index_1 ("{row(slews)}");',
             f'{pad}    index_2 ("{row(loads)}");']
    rows = [f'"{row(values_row)}"' for values_row in values]
    lines.append(f"{pad}    values ({(', ' + chr(92) + chr(10) + pad + '            ').join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def finite(value):
    return isinstance(value, (int, float)) and value == value and abs(value) != float("inf")


def check_grid(name, what, grid, rows, columns=None):
    if columns is None:
        if len(grid) != rows or not all(finite(v) for v in grid):
            raise LibertyError(f"{name}: table {what} is not {rows} numbers")
        return
    if len(grid) != rows or any(len(line) != columns for line in grid):
        raise LibertyError(f"{name}: table {what} is not {rows} by {columns}")
    if not all(finite(v) for line in grid for v in line):
        raise LibertyError(f"{name}: table {what} holds a value that is not a number")


def check_result(result):
    """Refuses a result whose tables are missing, ragged or not finite."""
    name = result.get("cell", "?")
    try:
        slews, loads = result["slews"], result["loads"]
        sequential = "ff" in result
        for arc in result["arcs"]:
            keys = [key for key in TABLE_KEYS if key in arc] if sequential else TABLE_KEYS
            if not keys:
                raise LibertyError(f"{name}: the arc from {arc['pin']} to {arc['output']} has no table")
            for key in keys:
                check_grid(name, f"{key} of {arc['pin']} to {arc['output']}", arc[key], len(slews), len(loads))
        for key in ("area", "functions", "inputs", "capacitance", "leakage", "corner"):
            result[key]
        if sequential:
            for pin, power in result["pin_power"].items():
                for kind in ("rise", "fall"):
                    check_grid(name, f"{kind}_power of {pin}", power[kind], len(slews))
            for item in result["constraints"]:
                what = f"{item['type']} of {item['pin']}"
                if item["type"] == "min_pulse_width":
                    found = [key for key in ("rise_constraint", "fall_constraint") if key in item]
                    if not found:
                        raise LibertyError(f"{name}: {what} has no table")
                    for key in found:
                        check_grid(name, what, item[key], len(item["index_1"]))
                else:
                    check_grid(name, what, item["rise_constraint"], len(item["index_1"]), len(item["index_2"]))
    except (KeyError, TypeError) as error:
        raise LibertyError(f"{name}: the figures lack {error}") from None


def one_dimension(kind, template, index, values, indent):
    pad = " " * indent
    return [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1 ("{row(index)}");',
            f'{pad}    values ("{row(values)}");', f"{pad}}}"]


def supply_lines():
    lines = []
    for pin, kind, bias in SUPPLY_PINS:
        lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pin}";']
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    return lines


def leakage_lines(leaks):
    lines = [f"        cell_leakage_power : {figure(sum(leak['value'] for leak in leaks) / len(leaks))};"]
    for leak in leaks:
        lines += ["        leakage_power () {", f'            when : "{leak["when"]}";',
                  f"            value : {figure(leak['value'])};", "        }"]
    return lines


def sequential_group(result, corner):
    """A flip-flop: its ff group, clock, clear and preset pins with their constraints, and the
    arcs of every output."""
    name = result["cell"]
    ff = result["ff"]
    slews, loads = result["slews"], result["loads"]
    lines = [f'    cell ("{name}") {{', f"        area : {figure(result['area'])};"]
    lines += leakage_lines(result["leakage"])
    state = ff.get("state", ["IQ", "IQN"])
    lines.append(f'        ff ("{state[0]}", "{state[1]}") {{')
    for key in FF_KEYS:
        if key in ff:
            lines.append(f'            {key} : "{ff[key]}";')
    lines.append("        }")
    lines += supply_lines()
    for pin in result["inputs"]:
        capacitance = result["capacitance"].get(pin)
        if capacitance is None:
            raise LibertyError(f"{name}: no capacitance for pin {pin}")
        lines += [f'        pin ("{pin}") {{', '            direction : "input";']
        if pin == ff["clocked_on"]:
            lines.append('            clock : "true";')
        lines += [f"            capacitance : {figure((capacitance['rise'] + capacitance['fall']) / 2)};",
                  f"            rise_capacitance : {figure(capacitance['rise'])};",
                  f"            fall_capacitance : {figure(capacitance['fall'])};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                  "            internal_power () {"]
        for kind in ("rise", "fall"):
            lines += one_dimension(f"{kind}_power", "energy_7", slews, result["pin_power"][pin][kind], 16)
        lines.append("            }")
        for item in (item for item in result["constraints"] if item["pin"] == pin):
            lines += ["            timing () {", f'                related_pin : "{item["related"]}";',
                      f'                timing_type : "{item["type"]}";']
            if item["type"] == "min_pulse_width":
                lines.append(f"                violation_delay_degrade_pct : {figure(DEGRADE_PCT)};")
                for key in ("rise_constraint", "fall_constraint"):
                    if key in item:
                        lines += one_dimension(key, "width_3", item["index_1"], item[key], 16)
            else:
                lines += table("rise_constraint", "constraint_3x3", item["index_1"], item["index_2"],
                               item["rise_constraint"], 16)
            lines.append("            }")
        lines.append("        }")
    for output, function in result["functions"].items():
        lines += [f'        pin ("{output}") {{', '            direction : "output";',
                  f'            function : "{function}";',
                  f"            max_capacitance : {figure(loads[-1])};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                  '            power_down_function : "(!VPWR + VGND)";']
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        for arc in arcs:
            lines += ["            timing () {", f'                related_pin : "{arc["pin"]}";',
                      f'                timing_sense : "{arc["sense"]}";',
                      f'                timing_type : "{arc["type"]}";']
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if key in arc:
                    lines += table(key, "delay_7x7", slews, loads, arc[key], 16)
            lines.append("            }")
        for arc in arcs:
            lines += ["            internal_power () {", f'                related_pin : "{arc["pin"]}";']
            for key in ("rise_power", "fall_power"):
                if key in arc:
                    lines += table(key, "energy_7x7", slews, loads, arc[key], 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def cell_group(result, corner):
    if "ff" in result:
        return sequential_group(result, corner)
    name = result["cell"]
    vdd = corner.vdd
    lines = [f'    cell ("{name}") {{', f"        area : {figure(result['area'])};"]
    lines += leakage_lines(result["leakage"])
    lines += supply_lines()
    for pin in result["inputs"]:
        capacitance = result["capacitance"].get(pin)
        if capacitance is None:
            raise LibertyError(f"{name}: no capacitance for pin {pin}")
        lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                  f"            capacitance : {figure((capacitance['rise'] + capacitance['fall']) / 2)};",
                  f"            rise_capacitance : {figure(capacitance['rise'])};",
                  f"            fall_capacitance : {figure(capacitance['fall'])};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]
    slews, loads = result["slews"], result["loads"]
    for output, function in result["functions"].items():
        boolean.parse(function)
        lines += [f'        pin ("{output}") {{', '            direction : "output";',
                  f'            function : "{function}";',
                  f"            max_capacitance : {figure(loads[-1])};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                  '            power_down_function : "(!VPWR + VGND)";']
        for arc in (arc for arc in result["arcs"] if arc["output"] == output):
            lines += ["            timing () {", f'                related_pin : "{arc["pin"]}";',
                      f'                timing_sense : "{arc["sense"]}";',
                      '                timing_type : "combinational";']
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(key, "delay_7x7", slews, loads, arc[key], 16)
            lines.append("            }")
        for arc in (arc for arc in result["arcs"] if arc["output"] == output):
            lines += ["            internal_power () {", f'                related_pin : "{arc["pin"]}";']
            for key in ("rise_power", "fall_power"):
                lines += table(key, "energy_7x7", slews, loads, arc[key], 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def merge(results):
    """One result for each cell: a flip-flop's parts, written by separate jobs, are joined."""
    cells = {}
    for result in results:
        name = result.get("cell", "?")
        parts = result.get("parts")
        if parts is None:
            if name in cells:
                raise LibertyError(f"{name} is given twice")
            cells[name] = result
            continue
        whole = cells.setdefault(name, {"parts": [], "transients": 0})
        overlap = set(parts) & set(whole["parts"])
        if overlap:
            raise LibertyError(f"{name}: part {', '.join(sorted(overlap))} is given twice")
        for key, value in result.items():
            if key in ("parts", "transients", "seconds"):
                continue
            if key in whole and key not in ("arcs", "constraints") and whole[key] != value:
                raise LibertyError(f"{name}: its parts differ in {key}")
            whole[key] = value
        whole["parts"] += parts
        try:
            whole["transients"] += int(result["transients"])
        except (KeyError, TypeError, ValueError):
            raise LibertyError(f"{name}: a part lacks its transient count") from None
    for name, result in cells.items():
        if "parts" in result and sorted(result["parts"]) != sorted(PARTS):
            missing = ", ".join(sorted(set(PARTS) - set(result["parts"])))
            raise LibertyError(f"{name}: part {missing} is missing")
    return list(cells.values())


def library(name, corner, results):
    if not results:
        raise LibertyError("no cell to write")
    for result in results:
        check_result(result)
        other = result["corner"]
        if other["name"] != corner.name or abs(other["vdd"] - corner.vdd) > 1e-9 or other["temp"] != corner.temp:
            raise LibertyError(f"{result['cell']} was characterised at {other['name']}, not {corner.name}")
    slews = results[0]["slews"]
    label = corner.label
    lines = [
        f"/* generated by {GENERATOR} from ngspice runs on the netlists of signoff extract */",
        f'library ("{name}__{label}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        '    capacitive_load_unit (1, "pf");',
        "    nom_process : 1;",
        f"    nom_temperature : {figure(corner.temp)};",
        f"    nom_voltage : {figure(corner.vdd)};",
        f'    operating_conditions ("{label}") {{',
        "        process : 1;",
        f"        temperature : {figure(corner.temp)};",
        f"        voltage : {figure(corner.vdd)};",
        "    }",
        f'    default_operating_conditions : "{label}";',
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_derate_from_library : 1;",
        "    define (violation_delay_degrade_pct, timing, float);",
        f"    default_max_transition : {figure(slews[-1])};",
    ]
    for pin, _, _ in SUPPLY_PINS:
        lines.append(f'    voltage_map ("{pin}", {figure(0 if pin in GROUND_RAILS else corner.vdd)});')
    lines += [
        '    lu_table_template ("delay_7x7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1 ("{row(range(1, 8))}");',
        f'        index_2 ("{row(range(1, 8))}");',
        "    }",
        '    power_lut_template ("energy_7x7") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1 ("{row(range(1, 8))}");',
        f'        index_2 ("{row(range(1, 8))}");',
        "    }",
        '    power_lut_template ("energy_7") {',
        '        variable_1 : "input_transition_time";',
        f'        index_1 ("{row(range(1, 8))}");',
        "    }",
        '    lu_table_template ("constraint_3x3") {',
        '        variable_1 : "related_pin_transition";',
        '        variable_2 : "constrained_pin_transition";',
        '        index_1 ("1, 2, 3");',
        '        index_2 ("1, 2, 3");',
        "    }",
        '    lu_table_template ("width_3") {',
        '        variable_1 : "related_pin_transition";',
        '        index_1 ("1, 2, 3");',
        "    }",
    ]
    for result in sorted(results, key=lambda r: r["cell"]):
        lines += cell_group(result, corner)
    lines += ["}", ""]
    return "\n".join(lines)


LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def lex(text):
    position = 0
    out = []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"cannot read Liberty at character {position}")
        comment, string, symbol, _, word = match.groups()
        if string is not None:
            out.append(("string", string[1:-1]))
        elif symbol is not None:
            out.append(("symbol", symbol))
        elif word is not None:
            out.append(("word", word))
        position = match.end()
    return out


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]


def read(path):
    """The groups and attributes of a Liberty file, enough for the files that library() writes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    try:
        items = lex(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    position = 0

    def arguments():
        nonlocal position
        out = []
        while items[position] != ("symbol", ")"):
            if items[position] != ("symbol", ","):
                out.append(items[position][1])
            position += 1
        position += 1
        return out

    def body(group, top=False):
        nonlocal position
        while position < len(items):
            item = items[position]
            if item == ("symbol", "}") and not top:
                position += 1
                return group
            if item[0] not in ("word", "string"):
                raise LibertyError(f"{path}: unexpected {item[1]!r}")
            key = item[1]
            position += 1
            following = items[position]
            if following == ("symbol", ":"):
                group.attributes[key] = items[position + 1][1]
                position += 2
            elif following == ("symbol", "("):
                position += 1
                found = arguments()
                if position < len(items) and items[position] == ("symbol", "{"):
                    position += 1
                    group.groups.append(body(Group(key, found)))
                else:
                    group.complex.setdefault(key, []).append(found)
            else:
                raise LibertyError(f"{path}: {key!r} is neither an attribute nor a group")
            if position < len(items) and items[position] == ("symbol", ";"):
                position += 1
        if not top:
            raise LibertyError(f"{path}: the file ends inside group {group.kind}")
        return group

    try:
        root = body(Group("file", []), top=True)
    except IndexError:
        raise LibertyError(f"{path}: the file ends early") from None
    libraries = root.find("library")
    if len(libraries) != 1 or root.attributes or root.complex:
        raise LibertyError(f"{path}: expected one library group and nothing else")
    return libraries[0]


def numbers(text):
    try:
        return [float(word) for word in text.replace("\\", " ").split(",")]
    except ValueError:
        raise LibertyError(f"a table holds something that is not a number: {text[:40]!r}") from None


def lookup_table(group):
    """index_1, index_2 and values of a table group as lists of floats."""
    try:
        xs = numbers(group.complex["index_1"][0][0])
        ys = numbers(group.complex["index_2"][0][0])
        values = [numbers(line) for line in group.complex["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"table {group.kind} lacks an index or its values") from None
    if len(values) != len(xs) or any(len(line) != len(ys) for line in values):
        raise LibertyError(f"table {group.kind} is not {len(xs)} by {len(ys)}")
    return xs, ys, values
