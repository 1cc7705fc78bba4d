import math
from pathlib import Path

import pytest

import noise_contrib

CASES = Path(__file__).parent / "cases"
LISTING = CASES / "noise_contrib_listing.txt"

# Shares written into the known listing, of 1e-18 V^2/Hz in all
KNOWN = {
    "idle quad": 0.50, "active quad": 0.20, "input pairs": 0.10, "loads": 0.10,
    "passives": 0.05, "bleed": 0.01, "bias and DAC": 0.02, "testbench": 0.01, "rest": 0.01,
}


def test_known_listing():
    result = noise_contrib.contributions(noise_contrib.read_listing(LISTING))
    assert result["nf_db"] == pytest.approx(10.0, abs=1e-6)
    assert result["shares"] == pytest.approx(KNOWN, abs=1e-9)
    assert result["nf_without_db"]["idle quad"] == pytest.approx(10 * math.log10(5.5), abs=1e-6)
    assert result["mechanisms"][("idle quad", "ic")] == pytest.approx(0.16, abs=1e-9)


def test_idle_quad_follows_the_code():
    result = noise_contrib.contributions(noise_contrib.read_listing(LISTING), idle="i")
    assert result["shares"]["idle quad"] == pytest.approx(0.20, abs=1e-9)
    assert result["shares"]["active quad"] == pytest.approx(0.50, abs=1e-9)


def test_groups_by_instance_path():
    assert noise_contrib.group_of("q.xdut.xcore.xqq3[2].qnpn13g2") == "idle quad"
    assert noise_contrib.group_of("n.xdut.xcore.xri4[0].nr1") == "active quad"
    assert noise_contrib.group_of("q.xdut.xcore.xqqin2.qnpn13g2") == "input pairs"
    assert noise_contrib.group_of("q.xdut.xcore.xqqtail[1].qnpn13g2") == "bias and DAC"
    assert noise_contrib.group_of("n.xdut.xpd_q.xrlegp[3].nr1") == "bias and DAC"
    assert noise_contrib.group_of("n.xdut.xbleed_i.xmsw0n.nsg13_hv_pmos") == "bleed"
    assert noise_contrib.group_of("n.xdut.xcore.xrbqn.nr1") == "bleed"
    assert noise_contrib.group_of("n.xdut.xbias.xmbd.nsg13_hv_pmos") == "bleed"
    assert noise_contrib.group_of("n.xdut.xbias.xmbs[1].nsg13_hv_nmos") == "bleed"
    assert noise_contrib.group_of("n.xdut.xbias.xmbn[1].nsg13_hv_nmos") == "bias and DAC"


def test_missing_listing_fails(tmp_path):
    with pytest.raises(noise_contrib.ContributionError):
        noise_contrib.read_listing(tmp_path / "contributions.txt")
    assert noise_contrib.main([str(tmp_path / "contributions.txt")]) == 1


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(LISTING.read_text().replace("= 6.3245553203e-10", "= 6.32455O3203e-10"))
    with pytest.raises(noise_contrib.ContributionError):
        noise_contrib.read_listing(path)


def test_listing_without_totals_fails(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text("".join(line + "\n" for line in LISTING.read_text().splitlines()
                            if not line.startswith("onoise_spectrum")))
    with pytest.raises(noise_contrib.ContributionError):
        noise_contrib.read_listing(path)


def test_generators_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(LISTING.read_text().replace("onoise_spectrum = 1.0000000000e-09",
                                                "onoise_spectrum = 2.0000000000e-09"))
    with pytest.raises(noise_contrib.ContributionError):
        noise_contrib.contributions(noise_contrib.read_listing(path))
