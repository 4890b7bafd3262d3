# ==============================================================================
# liberty.py
# Liberty text of one corner from characterised figures
# ==============================================================================

from toss.char import plan
from toss.char.ngspice import Corner

INDENT = "  "


def _numbers(values) -> str:
    return ", ".join(f"{value:.6g}" for value in values)


def _table(kind: str, template: str, index_1, index_2, rows, depth: int) -> list[str]:
    pad = INDENT * depth
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}{INDENT}index_1 ("{_numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}{INDENT}index_2 ("{_numbers(index_2)}");')
        body = [f'"{_numbers(row)}"' for row in rows]
    else:
        body = [f'"{_numbers(rows)}"']
    # one row a line, continued with a backslash
    separator = ", \\\n" + pad + INDENT * 4
    lines.append(f"{pad}{INDENT}values ({separator.join(body)});")
    lines.append(f"{pad}}}")
    return lines


def _templates(puf_slew, puf_load) -> list[str]:
    lines = []
    for name, kind, variables, indexes in (
            ("delay_7x7", "lu_table_template",
             ("input_net_transition", "total_output_net_capacitance"), (plan.SLEW_NS, plan.LOAD_PF)),
            ("energy_7x7", "power_lut_template",
             ("input_transition_time", "total_output_net_capacitance"), (plan.SLEW_NS, plan.LOAD_PF)),
            ("energy_7", "power_lut_template", ("input_transition_time",), (plan.SLEW_NS,)),
            ("puf_2x2", "lu_table_template",
             ("input_net_transition", "total_output_net_capacitance"), (puf_slew, puf_load))):
        lines.append(f"{INDENT}{kind} ({name}) {{")
        for k, variable in enumerate(variables, 1):
            lines.append(f"{INDENT * 2}variable_{k} : {variable};")
        for k, index in enumerate(indexes, 1):
            lines.append(f'{INDENT * 2}index_{k} ("{_numbers(index)}");')
        lines.append(f"{INDENT}}}")
    return lines


def _when(state: dict[str, int]) -> str:
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items())


def write(corner: Corner, results: dict, areas: dict[str, float], preamble: list[str]) -> str:
    """results[cell]: caps {pin: (rise, fall)} in F, leakage [(state, W)], arcs {(pin, out): tables}."""
    name = f"{plan.LIBRARY}__{corner.name}"
    lines = ["/*", *[f" * {line}".rstrip() for line in preamble], " */", "",
             f"library ({name}) {{",
             f"{INDENT}technology (cmos);",
             f"{INDENT}delay_model : table_lookup;",
             f'{INDENT}time_unit : "1ns";',
             f'{INDENT}voltage_unit : "1V";',
             f'{INDENT}current_unit : "1mA";',
             f'{INDENT}leakage_power_unit : "1nW";',
             f'{INDENT}pulling_resistance_unit : "1kohm";',
             f"{INDENT}capacitive_load_unit (1, pf);",
             f"{INDENT}input_threshold_pct_rise : {plan.DELAY_MID * 100:g};",
             f"{INDENT}input_threshold_pct_fall : {plan.DELAY_MID * 100:g};",
             f"{INDENT}output_threshold_pct_rise : {plan.DELAY_MID * 100:g};",
             f"{INDENT}output_threshold_pct_fall : {plan.DELAY_MID * 100:g};",
             f"{INDENT}slew_lower_threshold_pct_rise : {plan.SLEW_LOW * 100:g};",
             f"{INDENT}slew_lower_threshold_pct_fall : {plan.SLEW_LOW * 100:g};",
             f"{INDENT}slew_upper_threshold_pct_rise : {plan.SLEW_HIGH * 100:g};",
             f"{INDENT}slew_upper_threshold_pct_fall : {plan.SLEW_HIGH * 100:g};",
             f"{INDENT}slew_derate_from_library : 1;",
             f"{INDENT}default_max_transition : {max(plan.SLEW_NS):g};",
             f"{INDENT}nom_process : 1;",
             f"{INDENT}nom_temperature : {corner.temp:g};",
             f"{INDENT}nom_voltage : {corner.vdd:g};",
             f"{INDENT}operating_conditions ({corner.name}) {{",
             f"{INDENT * 2}process : 1;",
             f"{INDENT * 2}temperature : {corner.temp:g};",
             f"{INDENT * 2}voltage : {corner.vdd:g};",
             f"{INDENT}}}",
             f"{INDENT}default_operating_conditions : {corner.name};",
             f"{INDENT}voltage_map (VPWR, {corner.vdd:g});",
             f"{INDENT}voltage_map (VGND, 0);",
             *_templates(plan.PUF_SLEW_NS, plan.PUF_LOAD_PF)]
    for cell in plan.CELLS:
        lines += [""] + _cell(cell, results[cell.name], areas[cell.name], corner)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(cell: plan.Cell, result: dict, area: float, corner: Corner) -> list[str]:
    pad1, pad2, pad3 = INDENT, INDENT * 2, INDENT * 3
    lines = [f"{pad1}cell ({cell.name}) {{", f"{pad2}area : {area:.6g};"]
    leakage = result.get("leakage", [])
    if leakage:
        mean_nw = sum(value for _, value in leakage) / len(leakage) * 1e9
        lines.append(f"{pad2}cell_leakage_power : {mean_nw:.6g};")
        for state, value in leakage:
            lines.append(f"{pad2}leakage_power () {{")
            if state:
                lines.append(f'{pad3}when : "{_when(state)}";')
            lines += [f"{pad3}value : {value * 1e9:.6g};", f"{pad2}}}"]
    lines += [f"{pad2}pg_pin (VPWR) {{", f"{pad3}pg_type : primary_power;",
              f"{pad3}voltage_name : VPWR;", f"{pad2}}}",
              f"{pad2}pg_pin (VGND) {{", f"{pad3}pg_type : primary_ground;",
              f"{pad3}voltage_name : VGND;", f"{pad2}}}"]
    clocks = {pin for (pin, _), tables in result.get("arcs", {}).items()
              if tables.get("type", "combinational").endswith("_edge")}
    for pin in cell.inputs:
        rise, fall = result["caps"][pin]
        lines += [f"{pad2}pin ({pin}) {{", f"{pad3}direction : input;",
                  f"{pad3}related_power_pin : VPWR;", f"{pad3}related_ground_pin : VGND;"]
        if pin in clocks:
            lines.append(f"{pad3}clock : true;")
        lines += [f"{pad3}capacitance : {(rise + fall) / 2 * 1e12:.6g};",
                  f"{pad3}rise_capacitance : {rise * 1e12:.6g};",
                  f"{pad3}fall_capacitance : {fall * 1e12:.6g};",
                  f"{pad3}max_transition : {max(plan.SLEW_NS):g};"]
        energy = result.get("input_energy", {}).get(pin)
        if energy:
            lines += [f"{pad3}internal_power () {{"]
            lines += _table("rise_power", "energy_7", plan.SLEW_NS, None, energy["rise"], 4)
            lines += _table("fall_power", "energy_7", plan.SLEW_NS, None, energy["fall"], 4)
            lines += [f"{pad3}}}"]
        lines.append(f"{pad2}}}")
    for out, function in cell.outputs.items():
        lines += [f"{pad2}pin ({out}) {{", f"{pad3}direction : output;",
                  f"{pad3}related_power_pin : VPWR;", f"{pad3}related_ground_pin : VGND;"]
        if function:
            lines.append(f'{pad3}function : "{function}";')
        for (pin, arc_out), tables in result.get("arcs", {}).items():
            if arc_out != out:
                continue
            template = tables["template"]
            slews, loads = tables["slew_ns"], tables["load_pf"]
            lines.append(f"{pad3}max_capacitance : {max(loads):g};")
            lines += [f"{pad3}timing () {{", f'{INDENT * 4}related_pin : "{pin}";']
            if tables.get("sense"):
                lines.append(f"{INDENT * 4}timing_sense : {tables['sense']};")
            lines.append(f"{INDENT * 4}timing_type : {tables.get('type', 'combinational')};")
            # a precharged output only falls, so its arcs have no rise tables
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if kind in tables:
                    lines += _table(kind, template, slews, loads, tables[kind], 4)
            lines.append(f"{pad3}}}")
            if "rise_power" in tables:
                lines += [f"{pad3}internal_power () {{", f'{INDENT * 4}related_pin : "{pin}";']
                lines += _table("rise_power", "energy_7x7", slews, loads, tables["rise_power"], 4)
                lines += _table("fall_power", "energy_7x7", slews, loads, tables["fall_power"], 4)
                lines.append(f"{pad3}}}")
        lines.append(f"{pad2}}}")
    lines.append(f"{pad1}}}")
    return lines
