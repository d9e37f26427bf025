"""Liberty writer"""

import argparse
import json
import re
import sys
from pathlib import Path

from cotally import library, logic as logic_module, template as template_module

ROOT = template_module.ROOT
NAMES = {"tt": "cotally_typ_1p20V_25C", "ss": "cotally_slow_1p08V_125C"}


class LibertyError(ValueError):
    pass


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = [values[index * len(loads):(index + 1) * len(loads)] for index in range(len(slews))]
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{numbers(slews)}");', f'{pad}  index_2 ("{numbers(loads)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{numbers(row)}"' + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_size(name, folder):
    """Width and height in um from the cell's LEF"""
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF, so the cell has no area")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    return float(match[1]), float(match[2])


def template(kind, slews, loads):
    return f"{kind}_{len(slews)}x{len(loads)}"


def header(name, corner, slews, loads, comment="cotally cells"):
    lines = [f"library ({name}) {{",
             f'  comment : "{comment}, characterised with ngspice on signoff extract netlists";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.003;",
             "  default_input_pin_cap : 0.003;",
             "  default_output_pin_cap : 0;",
             f"  default_max_transition : {slews[-1]:.6g};",
             "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;", f"  nom_temperature : {corner['temp']:g};", f"  nom_voltage : {corner['vdd']:g};",
             f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {corner['temp']:g};",
             f"    voltage : {corner['vdd']:g};", "  }", f"  default_operating_conditions : {name};",
             f"  lu_table_template ({template('delay', slews, loads)}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{numbers(slews)}");',
             f'    index_2 ("{numbers(loads)}");', "  }",
             f"  power_lut_template ({template('energy', slews, loads)}) {{", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{numbers(slews)}");',
             f'    index_2 ("{numbers(loads)}");', "  }"]
    return lines


def when_text(state, logic):
    """Liberty condition of a state of the true inputs, with the complements that go with them"""
    parts = []
    for pin, level in logic.levels(state).items():
        parts.append(pin if level else f"!{pin}")
    return "&".join(parts)


def cell_lines(name, cell, result, slews, loads, lef, area=None):
    if area is None:
        width, height = cell_size(name, lef)
        area = width * height
    logic = logic_module.Logic(cell)
    delay, energy = template("delay", slews, loads), template("energy", slews, loads)
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};"]
    if cell.function == "tap":
        lines.append("    is_physical_only : true;")
    if cell.function == "fill":
        lines.append("    dont_use : true;")

    # Leakage in every state
    if result and result["leakage"]:
        powers = [entry["power"] * 1e12 for entry in result["leakage"]]
        lines.append(f"    cell_leakage_power : {sum(powers) / len(powers):.6g};")
        for entry, power in zip(result["leakage"], powers):
            if entry["state"]:
                lines += ["    leakage_power () {", f"      value : {power:.6g};",
                          f'      when : "{when_text(entry["state"], logic)}";', "    }"]

    # Supply pins
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]

    # Outputs with their arcs
    for output, expression in logic.expressions.items():
        lines += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{expression}";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_capacitance : {loads[-1]:.6g};"]
        arcs = [arc for arc in (result or {}).get("arcs", []) if arc["output"] == output]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["when"]}";']
            for edge in ("rise", "fall"):
                found = arc["tables"][edge]
                lines += table(f"cell_{edge}", delay, slews, loads, found["delay"], 8)
                lines += table(f"{edge}_transition", delay, slews, loads, found["slew"], 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            if arc["when"]:
                lines.append(f'        when : "{arc["when"]}";')
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", energy, slews, loads, arc["tables"][edge]["energy"], 8)
            lines.append("      }")
        lines.append("    }")

    # Inputs with their capacitance
    for pin in logic.pins:
        found = (result or {}).get("capacitance", {}).get(pin)
        if found is None:
            raise LibertyError(f"{name}: no capacitance of pin {pin}")
        rise, fall = found["rise"] * 1e12, found["fall"] * 1e12
        lines += [f"    pin ({pin}) {{", '      direction : "input";', '      related_power_pin : "VDD";',
                  '      related_ground_pin : "VSS";', f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {slews[-1]:.6g};", "    }"]
    lines.append("  }")
    return lines


def write(results_path, out_path, cells, lef, names=NAMES, areas=None, comment="cotally cells"):
    path = Path(results_path)
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation results")
    data = json.loads(path.read_text())
    corner = data["corner"]
    name = names.get(corner["name"])
    if name is None:
        raise LibertyError(f"no library name for corner {corner['name']}")
    slews, loads = data["slews"], data["loads"]
    lines = ["/* Generated by src/cotally/liberty.py from the characteriser's results (make lib); do not edit. */"]
    lines += header(name, corner, slews, loads, comment)
    for cell_name, cell in cells.items():
        result = data["cells"].get(cell_name)
        if result is None and cell.function not in ("tap", "fill"):
            raise LibertyError(f"{path}: no results for {cell_name}")
        lines += cell_lines(cell_name, cell, result, slews, loads, lef, (areas or {}).get(cell_name))
    lines.append("}")
    out = Path(out_path) / f"{name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Liberty views")
    parser.add_argument("--results", default=str(ROOT / "build" / "char"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    cells = library.load()
    chosen = {name: cells[name] for name in args.cells}
    try:
        for corner in NAMES:
            print(f"liberty: wrote {write(Path(args.results) / f'{corner}.json', args.out, chosen, args.lef)}")
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
