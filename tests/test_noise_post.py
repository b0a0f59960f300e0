"""Noise estimate tests."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import noise_post  # noqa: E402

REFERRAL = noise_post.CI * (noise_post.CS + noise_post.CP) / (noise_post.CS * (noise_post.CS + noise_post.CI + noise_post.CP))
FREQUENCY = np.logspace(0, 10, 401)


def groups(chopped=0.0, plain=0.0, current=0.0, unchopped=0.0):
    shape = np.ones_like(FREQUENCY)
    return {"chopped": chopped * shape, "plain": plain * shape, "current": current * shape,
            "unchopped": unchopped * shape}


def write_raw(path, names, columns):
    points = len(columns[0])
    with open(path, "w") as stream:
        stream.write("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        stream.write(f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
        for index, name in enumerate(names):
            stream.write(f"\t{index}\t{name}\tvoltage-density\n")
        stream.write("Values:\n")
        for point in range(points):
            for index, column in enumerate(columns):
                prefix = f" {point}" if index == 0 else ""
                stream.write(f"{prefix}\t{column[point]:.15e}\n")


def test_weights_sum_to_plan_values():
    print("checking the DC weight, the sum of squares and the chopped DC weight")
    times, weights = noise_post.transfer_weights()
    assert len(weights) == 228
    assert weights.sum() == pytest.approx(2 + 529396 / 435120, rel=1e-9)
    assert np.sum(weights ** 2) == pytest.approx((80 + 29.0) / 1600, rel=0.02)
    chopped = np.sum(noise_post.chopper_signs(times) * weights)
    assert abs(chopped) == pytest.approx(5402 / 435120, rel=1e-9)


def test_white_density_gives_sum_of_squares():
    print("checking a white density against Parseval")
    terms = noise_post.estimate(FREQUENCY, groups(plain=10e-9), np.full_like(FREQUENCY, 1e9), 300.0)
    _, weights = noise_post.transfer_weights()
    expected = (10e-9 * REFERRAL) ** 2 * np.sum(weights ** 2) * (FREQUENCY[-1] - 1.0)
    assert terms["other"] == pytest.approx(expected, rel=0.03)
    assert terms["ota1"] < 1e-30 and terms["current"] < 1e-30


def test_white_density_same_through_chopped_weights():
    print("checking that chopping leaves white noise unchanged")
    plain = noise_post.estimate(FREQUENCY, groups(plain=10e-9), np.full_like(FREQUENCY, 1e9), 300.0)["other"]
    chopped = noise_post.estimate(FREQUENCY, groups(chopped=10e-9), np.full_like(FREQUENCY, 1e9), 300.0)["ota1"]
    assert chopped == pytest.approx(plain, rel=0.03)


def test_flicker_density_gives_chopped_ratio():
    print("checking a 1/f density below 1 kHz through the chopped and plain weights")
    density = np.where(FREQUENCY < 1e3, 1e-6 / np.sqrt(FREQUENCY), 1e-15)
    shape = {"chopped": density, "plain": density, "current": np.zeros_like(FREQUENCY),
             "unchopped": density}
    terms = noise_post.estimate(FREQUENCY, shape, np.full_like(FREQUENCY, 1e9), 300.0)
    times, weights = noise_post.transfer_weights()
    band = np.trapezoid(np.where(FREQUENCY < 1e3, (density * REFERRAL) ** 2, 0.0), FREQUENCY)
    assert terms["other"] == pytest.approx(band * weights.sum() ** 2, rel=0.05)
    # OTA1's devices outside its chopper keep the plain weights
    assert terms["ota1_unchopped"] == pytest.approx(terms["other"], rel=1e-9)
    ratio = (5402 / 435120) ** 2 / weights.sum() ** 2
    assert terms["ota1"] / terms["other"] == pytest.approx(ratio, rel=0.1)
    assert terms["ota1"] < terms["other"] / 1e4


def test_low_band_of_ota1_comes_from_the_summing_nodes():
    print("checking that OTA1's low band is the summing-node voltage, the high band V1's")
    at_v1 = groups(chopped=1e-6, unchopped=1e-6, plain=1e-6)
    at_sum = groups(chopped=2e-9, unchopped=2e-9, plain=2e-9)
    found = noise_post.take_low_band(FREQUENCY, at_v1, at_sum)
    low = FREQUENCY < noise_post.F_SPLIT
    for key in ("chopped", "unchopped"):
        assert found[key][low] * REFERRAL == pytest.approx(np.full(low.sum(), 2e-9))
        assert found[key][~low] == pytest.approx(at_v1[key][~low])
    assert found["plain"] == pytest.approx(at_v1["plain"])


def test_white_current_through_frame_charge():
    print("checking a white summing-node current against Parseval in time")
    density = 1e-13
    transimpedance = np.full_like(FREQUENCY, 1e6)
    terms = noise_post.estimate(FREQUENCY, groups(current=density * 1e6), transimpedance, 300.0)
    times, weights = noise_post.transfer_weights()
    intervals = np.diff(np.concatenate([[times[0] - 3], times])) * noise_post.TCLK
    expected = density ** 2 * 0.5 * np.sum(weights ** 2 * intervals) / noise_post.CS ** 2
    assert terms["current"] == pytest.approx(expected, rel=0.05)


def test_current_stays_finite_at_low_frequency():
    print("checking that a 1/f^2 output from a held integrator gives a finite current term")
    transimpedance = 1.0 / (2 * np.pi * FREQUENCY * noise_post.CI)
    output = 1e-14 * transimpedance
    low = noise_post.estimate(FREQUENCY, groups(current=0.0) | {"current": output}, transimpedance, 300.0)
    assert math.isfinite(low["current"]) and low["current"] > 0.0


def test_sampling_noise_scales_with_temperature():
    print("checking the sampling term at two temperatures")
    cold = noise_post.estimate(FREQUENCY, groups(), np.ones_like(FREQUENCY), 233.15)["sampling"]
    hot = noise_post.estimate(FREQUENCY, groups(), np.ones_like(FREQUENCY), 358.15)["sampling"]
    assert hot / cold == pytest.approx(358.15 / 233.15)
    assert math.sqrt(hot) * 1e6 == pytest.approx(math.sqrt(2 * 1.380649e-23 * 358.15 / 1.5e-12 * 109 / 1600) * 1e6, rel=0.02)


def test_sampling_noise_takes_the_corner_cs():
    print("checking the sampling term and the referral with a corner's Cs 10 % above nominal")
    nominal = noise_post.estimate(FREQUENCY, groups(plain=10e-9), np.ones_like(FREQUENCY), 300.0)
    larger = noise_post.estimate(FREQUENCY, groups(plain=10e-9), np.ones_like(FREQUENCY), 300.0,
                                 cs=1.1 * noise_post.CS)
    assert larger["sampling"] / nominal["sampling"] == pytest.approx(1 / 1.1)
    # Ci scales with Cs, so only the fixed parasitic moves the referral of a voltage source
    cs, ci, cp = 1.1 * noise_post.CS, 1.1 * noise_post.CI, noise_post.CP
    referral = ci * (cs + cp) / (cs * (cs + ci + cp))
    assert larger["other"] / nominal["other"] == pytest.approx((referral / REFERRAL) ** 2, rel=1e-6)


def test_transimpedance_table_gives_cs(tmp_path):
    print("checking the Cs column of the transimpedance table and a table without it")
    frequency = np.logspace(0, 10, 201)
    path = tmp_path / "transimpedance.txt"
    rows = "\n".join(f"{f:.9e} 1e6 1.65e-12" for f in frequency)
    path.write_text("frequency zmag cs\n" + rows + "\n")
    zmag, cs = noise_post.read_transimpedance(str(path), frequency)
    assert cs == pytest.approx(1.65e-12)
    assert zmag == pytest.approx(np.full_like(frequency, 1e6))
    path.write_text("frequency zmag\n" + "\n".join(f"{f:.9e} 1e6" for f in frequency) + "\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_transimpedance(str(path), frequency)
    path.write_text("frequency zmag cs\n" + "\n".join(f"{f:.9e} 1e6 1e-9" for f in frequency) + "\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_transimpedance(str(path), frequency)


def test_devices_are_grouped_by_path(tmp_path):
    print("checking the grouping of per-device spectra")
    frequency = np.logspace(0, 6, 30)
    ota = np.full(30, 3e-9)
    reset = np.full(30, 4e-9)
    switch = np.full(30, 12e-9)
    gate = np.full(30, 5e-9)
    switch_total = np.sqrt(switch ** 2 + gate ** 2)
    cascode = np.full(30, 2e-9)
    total = np.sqrt(ota ** 2 + cascode ** 2 + reset ** 2 + switch_total ** 2)
    names = ["frequency", "inoise_spectrum",
             "onoise_n.xinteg1.xota1.xmip.nsg13_lv_pmos", "onoise_n.xinteg1.xota1.xmip.nsg13_lv_pmos_flicker",
             "onoise_n.xinteg1.xota1_xmcp.nsg13_lv_nmos", "onoise_n.xinteg1.xota1_xmcp.nsg13_lv_nmos_flicker",
             "onoise_n.xinteg1.xrip.nsg13_lv_nmos", "onoise_n.xinteg1.xrip.nsg13_lv_nmos_idid",
             "onoise_n.xinteg1.xt2p.nsg13_lv_nmos", "onoise_n.xinteg1.xt2p.nsg13_lv_nmos_idid",
             "onoise_n.xinteg1.xt2p.nsg13_lv_nmos_igs",
             "onoise_n.x1.xr1.nr1_body thermal noise", "onoise_spectrum"]
    columns = [frequency, total, ota, ota, cascode, cascode, reset, reset, switch_total, switch, gate, switch, total]
    path = tmp_path / "noise.raw"
    write_raw(str(path), names, columns)
    read_names, data = noise_post.read_raw(str(path))
    _, found = noise_post.group_spectra(read_names, data)
    assert found["chopped"] == pytest.approx(ota)
    assert found["unchopped"] == pytest.approx(cascode)
    assert found["current"] == pytest.approx(np.sqrt(reset ** 2 + gate ** 2))
    assert found["plain"] == pytest.approx(switch)


def test_chopper_reach_by_device():
    print("checking which of OTA1's devices the estimate counts inside its chopper")
    inside = ["xmip", "xmin", "xmsp", "xmsm", "xmtp", "xmtm", "xmbap", "xmbpbm", "xmbtp", "xchi1", "xchf4",
              "xcht2"]
    outside = ["xmcp", "xmcm", "xmpcp", "xmpcm", "xmn0", "xmp1", "xrx", "xchbn1", "xchbp4"]
    for device in inside:
        for separator in "._":
            assert noise_post.CHOPPED.search(f"n.xinteg1.xota1{separator}{device}.nsg13_lv_pmos")
    for device in outside:
        name = f"n.xinteg1.xota1_{device}.nsg13_lv_nmos"
        assert not noise_post.CHOPPED.search(name)
        assert noise_post.OTA1.search(name)


def test_groups_that_miss_the_total_fail(tmp_path):
    print("checking that a device left out of the groups fails")
    frequency = np.logspace(0, 6, 30)
    part = np.full(30, 3e-9)
    names = ["frequency", "onoise_n.x1.xm1.nsg13_lv_nmos", "onoise_n.x1.xm1.nsg13_lv_nmos_idid", "onoise_spectrum"]
    path = tmp_path / "noise.raw"
    write_raw(str(path), names, [frequency, part, part, 2 * part])
    read_names, data = noise_post.read_raw(str(path))
    with pytest.raises(noise_post.NoiseError):
        noise_post.group_spectra(read_names, data)


def test_missing_and_garbled_spectra_fail(tmp_path):
    print("checking missing, short and garbled rawfiles")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(str(tmp_path / "absent.raw"))
    frequency = np.logspace(0, 6, 30)
    names = ["frequency", "onoise_spectrum"]
    garbled = tmp_path / "garbled.raw"
    write_raw(str(garbled), names, [frequency, np.full(30, 1e-9)])
    garbled.write_text(garbled.read_text().replace("1.000000000000000e-09", "x", 1))
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(str(garbled))
    negative = tmp_path / "negative.raw"
    write_raw(str(negative), names, [frequency, np.full(30, -1e-9)])
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(str(negative))
    short = tmp_path / "short.raw"
    write_raw(str(short), names, [frequency, np.full(30, 1e-9)])
    short.write_text(short.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(str(short))
    text = tmp_path / "noise.txt"
    text.write_text("frequency onoise_spectrum\n1 2\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(str(text))


def test_bench_cs_matches_the_cell():
    print("checking that the noise bench's lone Cs has the size of integ1's xcsp")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def size(path, name):
        with open(os.path.join(root, path)) as stream:
            for line in stream:
                fields = line.split()
                if fields and fields[0] == name:
                    return [field for field in fields if field.startswith(("w=", "l="))]
        raise AssertionError(f"{path} has no {name}")

    assert size("benches/noise.sp", "xcs") == size("cells/integ1.spice", "xcsp")
