from pathlib import Path

from idle_aggressor import nets, report, wires

CASES = Path(__file__).resolve().parent / "cases"


def cells(text, first):
    row = next(line for line in text.splitlines() if line.startswith(f"| {first} |") or f"| {first} |" in line)
    return [cell.strip() for cell in row.strip("|").split("|")]


# WIRE TABLE
# "Metal 4 RESOVER 0": 0.0180365 kOhm/um, so 18.04 ohm/um; setRC.tcl M4:
# 2.03083E-02 kOhm/um and 0.189434 fF/um. "Metal 4 OVER 3 UNDER 5": coupling
# 0.0929375, ground 0.0384176 beside a neighbour and 0.0787823 on an open side,
# so an inner line holds 2 x 0.0384176 + 2 x 0.0929375 = 0.2627102 fF/um.

def test_wire_table_against_hand_values():
    text = report.wire_table([wires.read_layer("M4")])
    row = cells(text, "`Metal 4 OVER 3 UNDER 5`")
    assert row[:10] == [
        "M4", "`Metal 4 OVER 3 UNDER 5`", "18.04", "20.31", "0.0929", "0.0384", "0.0788", "0.2627", "0.1894",
        "0.024 / 0.024 / 0.048",
    ]
    assert "R rcx_patterns.rules:1258" in row[10]
    assert "open side rcx_patterns.rules:1744" in row[10]


# LINE TABLE
# An edge line of m4_l160: ground 0.0384176 + 0.0787823 = 0.1171999, total
# with one neighbour 0.1171999 + 0.0929375 = 0.2101374 fF/um. m4_l200_open,
# "Metal 4 OVER 0": 0.00987151 + 0.0334429 = 0.0433144 ground, plus 0.112849.

def test_line_table_against_hand_values():
    proof = nets.read_net_set(CASES / "nets_proof.toml")
    text = report.line_table([("nets_proof", proof)])
    dense = [line for line in text.splitlines() if "| m4_l160 | victim |" in line][0]
    assert [cell.strip() for cell in dense.strip("|").split("|")][3:] == [
        "M4", "M3 below, M5 above", "1", "0.1172", "0.2101", "0.1894",
    ]
    open_net = [line for line in text.splitlines() if "| m4_l200_open | victim |" in line][0]
    assert [cell.strip() for cell in open_net.strip("|").split("|")][3:] == [
        "M4", "no layer below or above", "1", "0.0433", "0.1562", "0.1894",
    ]
