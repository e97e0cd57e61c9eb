# -----------------------------------------------------------------------------
# layout.py    je_maj3_1 placement recipe, FAC stage and inverter
# -----------------------------------------------------------------------------
#
# The output inverter sits left of a diffusion break so that the inner node X
# reaches its gate along the channel. A moves to a pad above the shorter pMOS
# strip of the majority stage, which keeps the channel free for X.

from jerkfree.layout import Break, Gate, RowCell, Slot

STAGE_NMOS = 0.72     # the poly route of B under the strip needs 20 nm of the kit's 0.74
STAGE_PMOS = 0.84     # leaves a pad row for A above the strip
OUT_NMOS = 0.74
OUT_PMOS = 1.12

COLUMNS = [
    # output inverter
    Slot("Y", "Y", ("n_low", "n_high"), ("p_low", "p_mid", "p_high")),
    Gate("X", OUT_NMOS, OUT_PMOS),
    Slot("VSS", "VDD", ("n_low",), ("p_mid", "p_high")),
    Break(),

    # majority stage
    Slot("n1", "p1", ("n_low",), ("p_high",)),
    Gate("A", STAGE_NMOS, STAGE_PMOS),
    Slot("X", "X", ("n_high",), ("p_low",)),
    Gate("B", STAGE_NMOS, STAGE_PMOS),
    Slot(),
    Gate("C", STAGE_NMOS, STAGE_PMOS),
    Slot("VSS", "VDD", ("n_high",), ("p_low",)),
    Gate("C", STAGE_NMOS, STAGE_PMOS),
    Slot("n1", "p1", ("n_low",), ("p_high",)),
    Gate("B", STAGE_NMOS, STAGE_PMOS),
    Slot("VSS", "VDD", ("n_low", "n_high"), ("p_low", "p_high")),
]


def build(rules=None):
    cell = RowCell("je_maj3_1", COLUMNS, origin=0.48, rules=rules)

    # poly: B joined under the nMOS strip, C bridged in the channel
    low, _ = cell.poly_bridge("g2", "g5", "bottom")
    cell.poly_bridge("g3", "g4", "channel")
    cell.draw_devices(gate_bottom={"g2": low, "g5": low})
    cell.gate_contact("g0", "channel", at="s1")
    cell.gate_contact("g1", "top")
    cell.gate_contact("g3", "channel", at="s5")
    cell.gate_contact("g5", "channel", at="s7")

    # output inverter
    cell.wire(("s0", "n_low"), ("s0", "p_high"))
    cell.strap("s1", "n_low", "VSS")
    cell.strap("s1", "p_mid", "VDD")

    # inner nets
    cell.wire(("s2", "n_low"), ("s6", "n_low"))
    cell.wire(("s2", "p_high"), ("s6", "p_high"))
    cell.wire(("s3", "n_high"), ("s3", "p_low"))
    cell.wire(("s1", "channel"), ("s3", "channel"))

    # rails
    cell.wire(("s5", "n_high"), ("s7", "n_high"))
    cell.strap("s7", "n_high", "VSS", cap=False)
    cell.wire(("s5", "p_low"), ("s7", "p_low"))
    cell.strap("s7", "p_low", "VDD", cap=False)

    # pins
    cell.pin("A", "g1-0.20", ("top", -0.11), "g1+0.30", ("top", 0.26), "input")
    cell.pin("B", "s7-0.20", ("channel", -0.20), "s7+0.25", ("channel", 0.20), "input")
    cell.pin("C", "s5-0.45", ("channel", -0.20), "s5+0.45", ("channel", 0.20), "input")
    cell.pin("Y", "s0-0.13", ("channel", -0.20), "s0+0.13", ("channel", 0.20), "output")
    cell.finish()
    return cell
