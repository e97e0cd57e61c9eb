# -----------------------------------------------------------------------------
# test_charz_cross.py    Liberty figures against decks written apart
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from jerkfree.charz.corners import INDEX
from jerkfree.kit import model_library, ngspice_init_dir
from jerkfree.views.liberty_read import read

ROOT      = Path(__file__).parents[1]
CASES     = Path(__file__).parent / "cases" / "charz"
LIBERTY   = ROOT / "build" / "lib" / "jerkfree_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "je_maj3_1.spice"
VDD       = 1.2
ROW, COL  = INDEX.transitions.index(0.0966), INDEX.loads.index(0.0234)

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def liberty_cell(name):
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is not built; run make first")
    library = read(LIBERTY)
    return next(group for group in library.children("cell") if group.args[0] == name)


def table(group, name):
    values = group.children(name)[0].attribute("values").value
    return [[float(item) for item in row.split(",")] for row in values]


def pin(cell, name):
    return next(group for group in cell.children("pin") if group.args[0] == name)


def arc_group(cell, kind, output, related):
    for group in pin(cell, output).children(kind):
        if group.attribute("related_pin").value.strip('"') == related:
            return group
    pytest.fail(f"no {kind} of {output} from {related}")


@pytest.fixture(scope="module")
def measures(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not extracted; run make first")
    folder = tmp_path_factory.mktemp("cross")
    deck = (CASES / "maj3_cross.sp").read_text()
    deck = deck.replace("{models}", str(model_library())).replace("{netlist}", str(EXTRACTED))
    (folder / "cross.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive", PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=str(ngspice_init_dir()))
    done = subprocess.run(["ngspice", "-b", "cross.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    expected = ("delay_one", "delay_two", "charge_one", "charge_two", "charge_step")
    missing = [name for name in expected if name not in found]
    assert not missing, f"measures missing: {missing}"
    return found


# -----------------------------------------------------------------------------
# One point each
# -----------------------------------------------------------------------------

def test_delay_entry_against_a_deck_written_apart(measures):
    # the table holds the slower of the two side states that pass A to Y
    cell = liberty_cell("je_maj3_1")
    entry = table(arc_group(cell, "timing", "Y", "A"), "cell_rise")[ROW][COL]
    simulated = max(measures["delay_one"], measures["delay_two"]) * 1e9
    assert entry == pytest.approx(simulated, rel=0.01)


def test_pin_capacitance_against_charge_of_a_step(measures):
    # a 1 ps step with A high and C low switches Y, so its charge lies in the range of the rising edge
    group = pin(liberty_cell("je_maj3_1"), "B")
    low, high = (float(value) for value in group.attribute("rise_capacitance_range").value)
    stepped = -measures["charge_step"] / VDD * 1e12
    assert 0.9 * low <= stepped <= 1.1 * high
    assert float(group.attribute("capacitance").value) == pytest.approx(stepped, rel=0.3)


def test_energy_entry_against_load_and_internal_part(measures):
    # supply energy of the rising output = C V^2 of the load + the internal rise energy of the table,
    # taken from the side state that is slower
    cell = liberty_cell("je_maj3_1")
    entry = table(arc_group(cell, "internal_power", "Y", "A"), "rise_power")[ROW][COL]
    slower = "one" if measures["delay_one"] >= measures["delay_two"] else "two"
    supplied = -VDD * measures[f"charge_{slower}"] * 1e12
    assert supplied == pytest.approx(INDEX.loads[COL] * VDD * VDD + entry, rel=0.03)
