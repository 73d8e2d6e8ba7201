"""Netlist writer: one device line a finger, repeated for every unit."""

from .block import KIT_DEVICES, KIT_PASSIVES
from .layout.array import UNIT_CELLS


def _number(value):
    return f"{value:.6g}"


def junctions(item):
    """ad, as, pd and ps of one finger of an array (um^2 and um), from the unit cell that draws it."""
    geometry = UNIT_CELLS[item.device].UnitGeometry(round(item.finger_width * 1000), round(item.length * 1000))
    area, perimeter = geometry.junction
    area, perimeter = area / 1e6, perimeter / 1e3
    return f"ad={_number(area)} as={_number(area)} pd={_number(perimeter)} ps={_number(perimeter)}"


def cell_lines(block_cell, source):
    lines = [f"* {block_cell.name}, written by agatesizer.netlist from {source}",
             f".subckt {block_cell.name} {' '.join(block_cell.ports)}"]
    for item in block_cell.arrays:
        model = KIT_DEVICES[item.device]
        diffusion = junctions(item)
        for group in item.groups:
            for unit in range(1, group.units + 1):
                for finger in "ab":
                    lines.append(f"X{group.name}_{unit}{finger} {group.drain} {group.gate} {item.source} {item.body} "
                                 f"{model} W={_number(item.finger_width)} L={_number(item.length)} {diffusion}")
    for capacitor in block_cell.capacitors:
        model = KIT_PASSIVES["cap_mim_m3_1"]
        for unit in range(1, capacitor.units + 1):
            lines.append(f"X{capacitor.name}_{unit} {capacitor.top} {capacitor.bottom} {model} "
                         f"W={_number(capacitor.side)} L={_number(capacitor.side)}")
    for resistor in block_cell.resistors:
        lines.append(f"X{resistor.name} {' '.join(resistor.ends)} {resistor.body} {KIT_PASSIVES['res_xhigh_po']} "
                     f"W={_number(resistor.width)} L={_number(resistor.length)}")
    for instance in block_cell.instances:
        lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.cell}")
    lines.append(".ends")
    return lines


def write(block_cell, path, source):
    path.write_text("\n".join(cell_lines(block_cell, source)) + "\n")


def write_bank_parameters(sized, path, source):
    """Ratios the mirror bench holds the bank to."""
    values = f"i_ref={sized['conditions']['ibias_a']:.6g} m_diff={sized['m_diff']} m_inv={sized['m_inv']}"
    path.write_text(f"* bias bank ratios, written by agatesizer.netlist from {source}\n"
                    f".param {values}\n.csparam {values}\n")


def write_opamp_parameters(sized, path, source):
    """Bias current and load the op-amp benches drive and load it with."""
    conditions = sized["conditions"]
    values = f"i_ref={conditions['ibias_a']:.6g} c_load={conditions['load_f']:.6g}"
    path.write_text(f"* op-amp bench conditions, written by agatesizer.netlist from {source}\n"
                    f".param {values}\n.csparam {values}\n")
