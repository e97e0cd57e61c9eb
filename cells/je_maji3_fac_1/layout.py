# -----------------------------------------------------------------------------
# layout.py    je_maji3_fac_1 placement recipe, FAC network
# -----------------------------------------------------------------------------
#
# Pull-down A(B+C)+BC and pull-up !A(!B+!C)+!B!C share one Euler path, so
# both strips run unbroken: n1/p1 A Y B - C rail C n1/p1 B rail.

from jerkfree.layout import Gate, RowCell, Slot

NMOS = 0.72       # the poly route of B under the strip needs 20 nm of the kit's 0.74
PMOS = 1.12

COLUMNS = [
    Slot("n1", "p1", ("n_low",), ("p_high",)),
    Gate("A", NMOS, PMOS),
    Slot("Y", "Y", ("n_high",), ("p_low",)),
    Gate("B", NMOS, PMOS),
    Slot(),
    Gate("C", NMOS, PMOS),
    Slot("VSS", "VDD", ("n_high",), ("p_low",)),
    Gate("C", NMOS, PMOS),
    Slot("n1", "p1", ("n_low",), ("p_high",)),
    Gate("B", NMOS, PMOS),
    Slot("VSS", "VDD", ("n_low", "n_high"), ("p_low", "p_mid", "p_high")),
]


def build(rules=None):
    cell = RowCell("je_maji3_fac_1", COLUMNS, origin=0.45, rules=rules)

    # poly: B joined under the nMOS strip, C bridged in the channel
    low, _ = cell.poly_bridge("g1", "g4", "bottom")
    cell.poly_bridge("g2", "g3", "channel")
    cell.draw_devices(gate_bottom={"g1": low, "g4": low})
    cell.gate_contact("g0", "channel", at="s0")
    cell.gate_contact("g2", "channel", at="s3")
    cell.gate_contact("g4", "channel", at="s5")

    # inner nets
    cell.wire(("s0", "n_low"), ("s4", "n_low"))
    cell.wire(("s0", "p_high"), ("s4", "p_high"))
    cell.wire(("s1", "n_high"), ("s1", "p_low"))

    # rails
    cell.wire(("s3", "n_high"), ("s5", "n_high"))
    cell.strap("s5", "n_high", "VSS", cap=False)
    cell.wire(("s3", "p_low"), ("s5", "p_low"))
    cell.strap("s5", "p_low", "VDD", cap=False)

    # pins
    cell.pin("A", "s0-0.22", ("channel", -0.20), "s0+0.20", ("channel", 0.20), "input")
    cell.pin("B", "s5-0.20", ("channel", -0.20), "s5+0.25", ("channel", 0.20), "input")
    cell.pin("C", "s3-0.45", ("channel", -0.20), "s3+0.45", ("channel", 0.20), "input")
    cell.pin("Y", "s1-0.13", ("channel", -0.20), "s1+0.13", ("channel", 0.20), "output")
    cell.finish()
    return cell
