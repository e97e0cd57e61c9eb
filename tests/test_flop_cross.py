# -----------------------------------------------------------------------------
# test_flop_cross.py    Written setup against a 1 ps sweep of D
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from jerkfree.charz.corners import CharzError
from jerkfree.kit import model_library, run_ngspice
from jerkfree.views.liberty_read import read

ROOT      = Path(__file__).resolve().parent.parent
LIBERTY   = ROOT / "build" / "lib" / "jerkfree_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "je_dfrtmr_1.spice"

VDD      = 1.2
DATA     = 0.51636      # ns, D transition of the setup table entry
CLOCK    = 0.0186       # ns, CLK transition of the setup table entry
RELEASE  = 0.5          # ns, RESET_B at half swing
LOAD     = 1.5          # ns, first CLK edge at half swing, which loads 0
EDGE     = 6.0          # ns, judged CLK edge at half swing
SPAN     = 5            # ps each side of the written value
COPIES   = ("q1", "q2", "q3")


def written_setup():
    library = read(LIBERTY, CharzError)
    cell = next(group for group in library.children("cell") if group.args[0] == "je_dfrtmr_1")
    pin = next(group for group in cell.children("pin") if group.args[0] == "D")
    timing = next(group for group in pin.children("timing")
                  if group.attribute("timing_type").value == "setup_rising")
    table = timing.children("rise_constraint")[0]
    rows = [[float(value) for value in row.split(",")] for row in table.attribute("values").value]

    # the table may be refined, so the entry is found by its index values
    index_1 = [float(value) for value in table.attribute("index_1").value[0].split(",")]
    index_2 = [float(value) for value in table.attribute("index_2").value[0].split(",")]
    return rows[index_1.index(DATA)][index_2.index(CLOCK)]


def sweep_deck(path, offsets):
    """D rising at each offset (ns) ahead of CLK, then once 2 ns ahead for the reference delay.

    Each run is one transient from reset: RESET_B is released, a first CLK cycle loads the old
    value 0, and the judged CLK edge follows. No node is set by .ic.
    """
    clock_ramp, data_ramp = CLOCK / 0.6, DATA / 0.6
    clock = [(0, 0), (LOAD - clock_ramp / 2, 0), (LOAD + clock_ramp / 2, VDD), (LOAD + 1 - clock_ramp / 2, VDD),
             (LOAD + 1 + clock_ramp / 2, 0), (EDGE - clock_ramp / 2, 0), (EDGE + clock_ramp / 2, VDD)]
    lines = [
        "* je_dfrtmr_1 setup sweep of D at 1 ps",
        f".lib {model_library()} mos_tt",
        ".temp 25",
        f'.include "{EXTRACTED}"',
        "xcell clk d reset_b q vdd 0 je_dfrtmr_1",
        f"vvdd vdd 0 {VDD}",
        f"vreset_b reset_b 0 pwl(0 0 {RELEASE - clock_ramp / 2}n 0 {RELEASE + clock_ramp / 2}n {VDD})",
        "vclk clk 0 pwl(" + " ".join(f"{time:.6g}n {volts:g}" for time, volts in clock) + ")",
        ".param middle=1",
        f"vd d 0 pwl(0 0 '(middle-{data_ramp / 2})*1n' 0 '(middle+{data_ramp / 2})*1n' {VDD})",
        "cload q 0 1f",
        ".control",
        "set num_threads=1",
    ]
    for number, offset in enumerate(list(offsets) + [2.0]):
        lines += [f"alterparam middle = {EDGE - offset:.6f}",
                  "reset",
                  f"tran 5p {EDGE + 3}n",
                  f"meas tran before find v(q) at={EDGE - 2.5}n",
                  f"meas tran delay trig v(clk) val={VDD / 2} rise=2 targ v(q) val={VDD / 2} rise=1",
                  *[f"meas tran end_{node} find v({name}) at={EDGE + 2.9}n"
                    for node, name in [("q", "q")] + [(node, f"xcell.{node}") for node in COPIES]],
                  f'echo "sweep {number} $&before $&delay $&end_q $&end_q1 $&end_q2 $&end_q3"',
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.slow
def test_setup_matches_a_1ps_sweep(tmp_path):
    written = written_setup()
    offsets = [round(written * 1e3) / 1e3 + step * 1e-3 for step in range(-SPAN, SPAN + 1)]
    deck = tmp_path / "sweep.sp"
    sweep_deck(deck, offsets)
    stdout, _ = run_ngspice(deck, timeout=600, error=CharzError)

    rows = {}
    for line in stdout.splitlines():
        match = re.match(r"^sweep (\d+) (.*)$", line.strip())
        if match:
            fields = match.group(2).split()
            rows[int(match.group(1))] = [float(value) for value in fields] if len(fields) == 6 else None
    assert all(row is None or row[0] < 0.1 * VDD for row in rows.values()), "the first cycle did not load 0"
    rows = {number: row[1:] if row else None for number, row in rows.items()}
    reference = rows[len(offsets)]
    assert reference and all(level > 0.9 * VDD for level in reference[1:])

    passes = [bool(row) and row[0] <= 1.1 * reference[0] and all(level > 0.9 * VDD for level in row[1:])
              for row in (rows[number] for number in range(len(offsets)))]
    first = next(offset for offset, passed in zip(offsets, passes) if passed)
    print(f"setup written {written * 1e3:.2f} ps, first pass of the sweep {first * 1e3:.1f} ps")
    assert all(passes[offsets.index(first):]), "the sweep passes, fails and passes again"
    assert abs(first - written) <= 1e-3 + 1e-9, f"sweep {first * 1e3:.1f} ps, written {written * 1e3:.2f} ps"


# -----------------------------------------------------------------------------
# Energy of a clock edge that leaves Q at 0
# -----------------------------------------------------------------------------

def passive_power(pin, when):
    library = read(LIBERTY, CharzError)
    cell = next(group for group in library.children("cell") if group.args[0] == "je_dfrtmr_1")
    group = next(group for group in cell.children("pin") if group.args[0] == pin)
    power = next(power for power in group.children("internal_power")
                 if power.attribute("when") and power.attribute("when").value == when)
    return {edge: float(power.children(f"{edge}_power")[0].attribute("values").value[0].split(",")[0])
            for edge in ("rise", "fall")}


def energy_deck(path, edge):
    """CLK at 0.0186 ns with D low, RESET_B high and Q at 0; supply charge from 0.1 to 1.2 ns."""
    ramp = 0.0186 / 0.6
    start, end = (0, VDD) if edge == "rise" else (VDD, 0)
    masters = "" if edge == "rise" else " ".join(f"v(xcell.m{copy})={VDD} v(xcell.m{copy}n)=0"
                                                  for copy in (1, 2, 3))
    lines = [
        f"* je_dfrtmr_1 energy of CLK {edge}",
        f".lib {model_library()} mos_tt",
        ".temp 25",
        f'.include "{EXTRACTED}"',
        "xcell clk d reset_b q vdd 0 je_dfrtmr_1",
        ".ic " + " ".join(f"v(xcell.{node})=0 v(xcell.{node}n)={VDD}" for node in COPIES) + " " + masters,
        f"vvdd vdd 0 {VDD}",
        f"vreset_b reset_b 0 {VDD}",
        "vd d 0 0",
        f"vclk clk 0 pwl(0 {start} 0.2n {start} {0.2 + ramp}n {end})",
        ".control",
        "set num_threads=1",
        "tran 1p 1.3n",
        "meas tran charge integ i(vvdd) from=0.1n to=1.2n",
        "meas tran before find i(vvdd) at=0.1n",
        "meas tran after find i(vvdd) at=1.2n",
        "meas tran level find v(q) at=1.2n",
        'echo "energy $&charge $&before $&after $&level"',
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_energy_matches_a_second_run(tmp_path, edge):
    table = passive_power("CLK", "!D&RESET_B&!Q")
    deck = tmp_path / f"energy_{edge}.sp"
    energy_deck(deck, edge)
    stdout, _ = run_ngspice(deck, timeout=600, error=CharzError)
    charge, before, after, level = next([float(value) for value in line.split()[1:]]
                                        for line in stdout.splitlines() if line.startswith("energy "))
    assert abs(level) < 0.1 * VDD
    energy = (-charge + (before + after) / 2 * 1.1e-9) * VDD * 1e12
    print(f"CLK {edge}: Liberty {table[edge] * 1e3:.2f} fJ, second run {energy * 1e3:.2f} fJ")
    assert energy == pytest.approx(table[edge], rel=0.05)
