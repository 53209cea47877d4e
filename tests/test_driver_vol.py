from spice import close, run


def test_vol_averages_the_last_10_ns():
    found, log = run("driver_vol", "driver_vol_known")
    assert close(found["vol_8ma_v"], 0.3), log


def test_vol_missing_pad_gives_nothing():
    found, log = run("driver_vol", "driver_vol_no_pad")
    assert "vol_8ma_v" not in found, log
