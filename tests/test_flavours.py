# ------------------------------------------------------------------
# test_flavours.py  flavour table against the combined model bins
# ------------------------------------------------------------------
import re

import pytest

from prelay import flavours, kit

SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?\n(.*?)^\.ends", re.M | re.S)
BIN = re.compile(r"^\.model\s+(\S+)\.\d+\s+\w+\s*\n\+\s*level\s*=\s*\S+\s+lmin\s*=\s*(\S+)\s+"
                 r"lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)", re.M)


@pytest.fixture(scope="module")
def bins():
    path = kit.models("sky130_fd_sc_hd").parent / "continuous" / "models_fet.spice"
    found = {}
    for name, body in SUBCKT.findall(path.read_text()):
        found[name] = [tuple(round(float(value) * 1e6, 4) for value in match[1:])
                       for match in BIN.findall(body)]
    return found


def covered(bins):
    """Least and most L and W of bins that leave no gap in either axis."""
    lengths = sorted({(low, high) for low, high, _, _ in bins})
    assert all(a[1] == b[0] for a, b in zip(lengths, lengths[1:])), "gap in L"
    for band in lengths:
        widths = sorted((low, high) for l_low, l_high, low, high in bins
                        if (l_low, l_high) == band)
        assert all(a[1] == b[0] for a, b in zip(widths, widths[1:])), f"gap in W at L {band}"
        assert (widths[0][0], widths[-1][1]) == (min(b[2] for b in bins), max(b[3] for b in bins))
    return lengths[0][0], lengths[-1][1], min(b[2] for b in bins), max(b[3] for b in bins)


@pytest.mark.parametrize("flavour", sorted(flavours.FLAVOURS))
def test_ranges_are_the_model_bins(bins, flavour):
    for device in (flavours.FLAVOURS[flavour].nfet, flavours.FLAVOURS[flavour].pfet):
        assert device.model in bins, device.model
        assert covered(bins[device.model]) == (device.least_l_um, device.most_l_um,
                                               device.least_w_um, device.most_w_um)


def test_lvt_pfet_has_no_short_bin(bins):
    assert min(low for low, _, _, _ in bins["sky130_fd_pr__pfet_01v8_lvt"]) == 0.35


def test_flavour_libraries():
    assert {name: f.library for name, f in flavours.FLAVOURS.items()} == {
        "std": "prelay", "lvt": "prelay", "hvt": "prelay", "hv": "prelay_hv"}


def test_thick_oxide_decks_keep_the_default_trtol():
    from conftest import ROOT
    from prelay import cells, characterise
    listing = cells.read(ROOT / "cells" / "ci.yaml")
    options = {cell.design.flavour.name: characterise.transient_options(cell)
               for cell in listing.cells}
    assert characterise.TRANSIENT_OPTIONS == "gmin=1e-15 reltol=1e-4 trtol=1 method=gear"
    assert options["hv"] == "gmin=1e-15 reltol=1e-4 trtol=7 method=gear"
    assert options["std"] == options["lvt"] == options["hvt"] == characterise.TRANSIENT_OPTIONS
