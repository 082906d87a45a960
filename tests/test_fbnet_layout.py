# ==============================================================================
# test_fbnet_layout.py  Unit order and ports of the drawn feedback network
# ==============================================================================
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import fbnet  # noqa: E402

PORTS  = {"inp", "inn", "fbp", "fbn", "vss", "lg"}
LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def unit_centres():
    """Centre x of every unit by side and group, both halves."""
    order = fbnet.HALF_ORDER.split()
    cap_span = len(fbnet.CAP_ORDER) * fbnet.CAP_W + (len(fbnet.CAP_ORDER) - 1) * fbnet.CAP_GAP
    gap = cap_span + 2 * fbnet.CAP_MARGIN
    centres = {}
    for slot, token in enumerate(order):
        offset = gap / 2 + (slot + 0.5) * fbnet.RES_PITCH
        centres.setdefault(token, []).extend([-offset, offset])
    return centres


# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------
def test_each_side_has_four_units_per_group():
    counts = Counter(token for token in fbnet.HALF_ORDER.split())
    for side in "PN":
        for group in "0123":
            assert 2 * counts[f"{side}{group}"] == 4


@pytest.mark.parametrize("token", ["P0", "N0", "P1", "N1", "P2", "N2", "P3", "N3"])
def test_every_group_is_centred_on_the_axis(token):
    assert sum(unit_centres()[token]) == pytest.approx(0.0, abs=1e-9)


def test_rf_units_keep_off_the_row_ends():
    order = fbnet.HALF_ORDER.split()
    assert order[0][1] != "0" and order[-1][1] != "0"


def test_branches_have_their_buses():
    names = {name for name, _, _ in fbnet.LOWER_STACK + fbnet.UPPER_STACK}
    for token in fbnet.HALF_ORDER.split():
        low, high = fbnet.unit_nets(token)
        assert low in names and high in names


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------
def test_cell_labels_every_port_on_metal():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = fbnet.build(library)
    labels = {label.text for label in cell.labels
              if (label.layer, label.texttype) in LABELS}
    assert labels == PORTS
    assert cell.name == fbnet.NAME
