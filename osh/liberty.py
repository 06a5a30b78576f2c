from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

GENERATOR = "python -m osh.characterise from osh/characterise.py and osh/liberty.py; edit the generator, not this file"
# the entry that models and datasheets quote, at the second input slew and the second load
POINT = (1, 1)
DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "power_7x7"


class LibertyError(ValueError):
    pass


def quoted(text):
    return EscapedString(text)


def index(values):
    return quoted(", ".join(f"{value:g}" for value in values))


def rows(array):
    return [quoted(", ".join(f"{value:.6g}" for value in row)) for row in np.atleast_2d(array)]


def table(kind, template, values, slews, loads):
    values = np.asarray(values, float)
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"a {kind} table holds {values.shape} entries for an index of {len(slews)} by {len(loads)}")
    if not np.isfinite(values).all():
        raise LibertyError(f"a {kind} table holds a value that is not finite")
    return Group(kind, [template], [Attribute("index_1", [index(slews)]), Attribute("index_2", [index(loads)]),
                                    Attribute("values", rows(values))])


def header(corner, slews, loads):
    name = corner.liberty
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1uA")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("leakage_power_unit", quoted("1pW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", f"{corner.temp:g}"),
        Attribute("nom_voltage", f"{corner.vdd:g}"),
        Attribute("default_operating_conditions", name),
        Attribute("default_max_transition", f"{max(slews):g}"),
        Attribute("input_threshold_pct_rise", 50),
        Attribute("input_threshold_pct_fall", 50),
        Attribute("output_threshold_pct_rise", 50),
        Attribute("output_threshold_pct_fall", 50),
        Attribute("slew_lower_threshold_pct_rise", 20),
        Attribute("slew_lower_threshold_pct_fall", 20),
        Attribute("slew_upper_threshold_pct_rise", 80),
        Attribute("slew_upper_threshold_pct_fall", 80),
        Attribute("slew_derate_from_library", 1),
    ]
    groups = [
        Group("operating_conditions", [name], [Attribute("process", 1), Attribute("temperature", f"{corner.temp:g}"),
                                                Attribute("voltage", f"{corner.vdd:g}")]),
        Group("lu_table_template", [DELAY_TEMPLATE], [Attribute("variable_1", "input_net_transition"),
                                                       Attribute("variable_2", "total_output_net_capacitance"),
                                                       Attribute("index_1", [index(slews)]), Attribute("index_2", [index(loads)])]),
        Group("power_lut_template", [POWER_TEMPLATE], [Attribute("variable_1", "input_transition_time"),
                                                        Attribute("variable_2", "total_output_net_capacitance"),
                                                        Attribute("index_1", [index(slews)]), Attribute("index_2", [index(loads)])]),
    ]
    return Group("library", [name], attributes, groups)


def mean(values):
    if not values:
        raise LibertyError("a figure has no measured value")
    return float(np.mean(values))


def cell_group(cell, figures, area, slews, loads):
    group = Group("cell", [cell.name], [Attribute("area", f"{area:.6g}")])
    leakage = figures["leakage"]
    group.attributes.append(Attribute("cell_leakage_power", f"{mean(list(leakage.values())):.6g}"))
    for when, watts in leakage.items():
        group.groups.append(Group("leakage_power", [], [Attribute("value", f"{watts:.6g}"), Attribute("when", quoted(when))]))
    if cell.statetable:
        inputs, nodes, text = cell.statetable
        group.groups.append(Group("statetable", [quoted(inputs), quoted(nodes)], [Attribute("table", quoted(text))]))

    for pin in cell.outputs:
        direction = "inout" if pin in cell.inouts else "output"
        output = Group("pin", [pin], [Attribute("direction", quoted(direction))])
        if cell.statetable and cell.function[pin] in cell.statetable[1].split():
            output.attributes.append(Attribute("internal_node", quoted(cell.function[pin])))
        output.attributes.append(Attribute("function", quoted(cell.function[pin])))
        if pin in cell.three_state:
            output.attributes.append(Attribute("three_state", quoted(cell.three_state[pin])))
            capacitance = figures["output"][pin]
            output.attributes += capacitance_attributes(capacitance)
        output.attributes += [Attribute("max_capacitance", f"{max(loads):g}")]
        for number, arc in enumerate(cell.arcs):
            if arc.pin != pin:
                continue
            measured = figures["timing"]
            rise, fall = figure(measured, number, 1, "delay"), figure(measured, number, 0, "delay")
            for related, sense in arc.senses.items():
                timing = Group("timing", [], [Attribute("related_pin", quoted(related)), Attribute("timing_sense", sense),
                                              Attribute("timing_type", arc.kind)])
                timing.groups += [table("cell_rise", DELAY_TEMPLATE, rise, slews, loads),
                                  table("rise_transition", DELAY_TEMPLATE, figure(measured, number, 1, "slew"), slews, loads),
                                  table("cell_fall", DELAY_TEMPLATE, fall, slews, loads),
                                  table("fall_transition", DELAY_TEMPLATE, figure(measured, number, 0, "slew"), slews, loads)]
                output.groups.append(timing)
            if arc.kind != "three_state_disable":
                # one power group for each arc, since pins that switch together would count it twice
                related = next(iter(arc.senses))
                power = Group("internal_power", [], [Attribute("related_pin", quoted(related))])
                power.groups += [table("rise_power", POWER_TEMPLATE, figure(measured, number, 1, "energy") * 1e12, slews, loads),
                                 table("fall_power", POWER_TEMPLATE, figure(measured, number, 0, "energy") * 1e12, slews, loads)]
                output.groups.append(power)
        group.groups.append(output)

    for pin in cell.inputs:
        entry = Group("pin", [pin], [Attribute("direction", quoted("input"))])
        entry.attributes += capacitance_attributes(figures["capacitance"][pin])
        entry.attributes.append(Attribute("max_transition", f"{max(slews):g}"))
        group.groups.append(entry)
    return group


def figure(measured, number, edge, key):
    return np.array([point[key] for point in measured[number, edge]])


def capacitance_attributes(edges):
    rise, fall = mean(edges["rise"]), mean(edges["fall"])
    return [Attribute("capacitance", f"{(rise + fall) / 2:.6g}"), Attribute("rise_capacitance", f"{rise:.6g}"),
            Attribute("fall_capacitance", f"{fall:.6g}")]


def write(corner, cells, found, areas, slews, loads):
    for name, values in (("slew", slews), ("load", loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise LibertyError(f"the {name} index {list(values)} does not rise")
    library = header(corner, slews, loads)
    for cell in cells:
        try:
            library.groups.append(cell_group(cell, found[cell.name], areas[cell.name], slews, loads))
        except (KeyError, TypeError) as error:
            raise LibertyError(f"the figures of {cell.name} lack an entry ({error})") from None
    return f"/* generated by {GENERATOR} */\n" + str(library) + "\n"


def lef_area(path):
    """The area of the outline of the first macro in a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: there is no such file")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        inside = inside or words[:1] == ["MACRO"]
        if inside and words[:1] == ["SIZE"] and len(words) >= 4:
            try:
                return float(words[1]) * float(words[3])
            except ValueError:
                raise LibertyError(f"{path}: the SIZE of the macro is {' '.join(words[1:4])}, which is no size") from None
    raise LibertyError(f"{path} has no SIZE in a MACRO")


def cell_of(library, name):
    """The group of one cell in a library group, which must hold it once."""
    found = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == name]
    if not found:
        raise LibertyError(f"the Liberty has no cell {name}")
    if len(found) > 1:
        raise LibertyError(f"the Liberty holds the cell {name} {len(found)} times")
    return found[0]


def read(path):
    """The library group of a Liberty file."""
    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: there is no such file") from None
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from None
