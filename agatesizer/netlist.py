"""Netlist writer: one device line a finger, repeated for every unit."""

from .block import KIT_DEVICES


def _number(value):
    return f"{value:.4g}"


def cell_lines(block_cell, source):
    lines = [f"* {block_cell.name}, written by agatesizer.netlist from {source}",
             f".subckt {block_cell.name} {' '.join(block_cell.ports)}"]
    for item in block_cell.arrays:
        model = KIT_DEVICES[item.device]
        for group in item.groups:
            for unit in range(1, group.units + 1):
                for finger in "ab":
                    lines.append(f"X{group.name}_{unit}{finger} {group.drain} {group.gate} {item.source} {item.body} "
                                 f"{model} W={_number(item.finger_width)} L={_number(item.length)}")
    lines.append(".ends")
    return lines


def write(block_cell, path, source):
    path.write_text("\n".join(cell_lines(block_cell, source)) + "\n")


def write_bank_parameters(sized, path, source):
    """Ratios the mirror bench holds the bank to."""
    values = f"i_ref={sized['conditions']['ibias_a']:.6g} m_diff={sized['m_diff']} m_inv={sized['m_inv']}"
    path.write_text(f"* bias bank ratios, written by agatesizer.netlist from {source}\n"
                    f".param {values}\n.csparam {values}\n")
