# Tap cell guards

import pytest

from kuslice import row
from kuslice.cells import tap_1
from kuslice.geometry import um


def p_tap_top():
    return row.NWELL_OVER + row.IMPLANT_OVER_DIFF + tap_1.tap_size()[1]


def n_tap_bottom():
    return row.HEIGHT - row.NWELL_OVER - row.IMPLANT_OVER_DIFF - tap_1.tap_size()[1]


def test_tap_figures_by_hand():
    # Edge strip 0.19, implant over tap 0.125, one cut with 0.12 of tap at both ends
    assert p_tap_top() == um(0.19 + 0.125 + 0.41)
    assert n_tap_bottom() == um(2.38 - 0.19 - 0.125 - 0.41)
    assert row.NWELL_TO_PTAP == um(0.13) and row.NWELL_OVER_NTAP == um(0.18)


@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_well_guard_of_the_p_tap(monkeypatch, past):
    # The nwell edge may come down to the p-tap's top plus the nwell-to-ptap spacing
    limit = p_tap_top() + row.NWELL_TO_PTAP
    assert limit == um(0.855)
    monkeypatch.setattr(tap_1, "NWELL_BOTTOM", limit - (1 if past else 0))
    print(f"nwell edge at {tap_1.NWELL_BOTTOM} units, limit {limit}")
    if past:
        with pytest.raises(ValueError, match="p-tap does not fit"):
            tap_1.build()
    else:
        tap_1.build()


@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_well_guard_of_the_n_tap(monkeypatch, past):
    # The nwell edge may rise to the n-tap's bottom less the nwell overlap of the tap
    limit = n_tap_bottom() - row.NWELL_OVER_NTAP
    assert limit == um(1.475)
    monkeypatch.setattr(tap_1, "NWELL_BOTTOM", limit + (1 if past else 0))
    print(f"nwell edge at {tap_1.NWELL_BOTTOM} units, limit {limit}")
    if past:
        with pytest.raises(ValueError, match="n-tap does not fit"):
            tap_1.build()
    else:
        tap_1.build()


@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_implant_guard_of_the_p_tap(monkeypatch, past):
    # The tap's psdm ends 0.38 um below the logic cells' psdm band
    limit = p_tap_top() + row.IMPLANT_OVER_DIFF + row.IMPLANT_SPACE
    assert limit == row.PSDM_BOTTOM == um(1.23)
    monkeypatch.setattr(row, "PSDM_BOTTOM", limit - (1 if past else 0))
    print(f"psdm band from {row.PSDM_BOTTOM} units, limit {limit}")
    if past:
        with pytest.raises(ValueError, match="p-tap does not fit"):
            tap_1.build()
    else:
        tap_1.build()
