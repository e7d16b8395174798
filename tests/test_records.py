"""Long record tests"""

import numpy as np
import pytest

from wakeref import model, records, trim
from wakeref.records import RecordError
from tests.test_model import NOMINAL

VALUES = "row,where,value,unit,netlist\n"


def write_values(path, rows):
    path.write_text(VALUES + "".join(rows))
    return path


# Model card

def test_card_reads_back(tmp_path):
    path = tmp_path / "card.mod"
    path.write_text("* fitted card\n" + NOMINAL.card() + "\n")
    print(f"records: card of {len(NOMINAL.card().split()) - 3} parameters read back")
    assert records.read_card(path) == NOMINAL


def test_card_refuses_a_missing_parameter(tmp_path):
    path = tmp_path / "card.mod"
    path.write_text(NOMINAL.card().replace(" tau=", " taux=") + "\n")
    with pytest.raises(RecordError, match="missing or unknown"):
        records.read_card(path)


def test_card_refuses_a_garbled_number(tmp_path):
    path = tmp_path / "card.mod"
    path.write_text(NOMINAL.card().replace("r1=25000", "r1=25k0") + "\n")
    with pytest.raises(RecordError, match="not a number"):
        records.read_card(path)


def test_card_refuses_a_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.read_card(tmp_path / "card.mod")


# Spread of the transistor run

def test_untrimmed_sigma(tmp_path):
    path = write_values(tmp_path / "values.csv", ['untrimmed_sigma,"tt temp=27, sigma of 30 samples",8.9644,mV,schematic\n'])
    assert records.untrimmed_sigma(path) == pytest.approx(8.9644e-3, rel=1e-12)


@pytest.mark.parametrize("rows, message", [
    ([], "0 untrimmed_sigma rows"),
    (['untrimmed_sigma,"tt",8.9x,mV,schematic\n'], "not a number"),
    (['untrimmed_sigma,"tt",-1,mV,schematic\n'], "not a spread"),
])
def test_untrimmed_sigma_refuses_bad_rows(tmp_path, rows, message):
    path = write_values(tmp_path / "values.csv", rows)
    with pytest.raises(RecordError, match=message):
        records.untrimmed_sigma(path)


def test_offset_sigma_gives_the_spread():
    spread = records.offset_sigma(NOMINAL, 9e-3)
    base = model.evaluate(NOMINAL, [model.TNOM])[0][0]
    moved = model.evaluate(model.replace(NOMINAL, vos=spread), [model.TNOM])[0][0]
    print(f"records: offset sigma {spread * 1e3:.3f} mV moves VREF by {(moved - base) * 1e3:.3f} mV")
    assert moved - base == pytest.approx(9e-3, rel=0.02)


# A short population through the compiled model

def test_short_population(tmp_path):
    library = model.compile_model(tmp_path)
    offsets, untrimmed, codes, errors, tcs, untrimmable = records.population(NOMINAL, tmp_path, library, 9e-3,
                                                                             draws=12)
    print(f"records: codes {codes.min()} to {codes.max()}, worst error {np.abs(errors).max():.3f} mV, "
          f"TC {tcs.min():.1f} to {tcs.max():.1f} ppm/C")
    assert len(tcs) == 12
    assert untrimmable == 0
    assert np.all(np.abs(errors) < 0.6 * 2.65)
    assert np.corrcoef(offsets, untrimmed)[0, 1] > 0.99


def test_population_counts_draws_out_of_reach(tmp_path):
    # A 40 mV spread puts some of 12 draws beyond the codes, which reach about +-40 mV
    library = model.compile_model(tmp_path)
    offsets, untrimmed, codes, errors, tcs, untrimmable = records.population(NOMINAL, tmp_path, library, 40e-3,
                                                                             draws=12)
    beyond = [volt for volt in untrimmed if not trim.CODES[0] <= trim.MID_CODE + trim.round_half_up(
        trim.STEPS * (trim.TARGET / volt - 1)) <= trim.CODES[-1]]
    print(f"records: {untrimmable} of 12 draws out of reach, untrimmed {min(untrimmed):.4f} to {max(untrimmed):.4f} V")
    assert untrimmable == len(beyond) > 0
    assert len(tcs) == len(codes) == len(errors) == 12 - untrimmable
    assert np.all(np.abs(errors) < 0.6 * 2.65)
