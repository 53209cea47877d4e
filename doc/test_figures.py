import struct

import pytest

import figures

TLP_MODEL = "current_a,supply_v,pad_v\n1.0,1.9,2.6\n0.0,0.0,0.0\n0.5,1.2,1.9\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def small_build(folder):
    """The smallest complete set of inputs, two points a curve."""
    records = folder / "records"
    write(records / "tlp_iv.csv", "corner,source_v,current_a,pad_v,supply_v,supply_peak_v,core_v\n"
          "tt,40,0.76,2.3,1.6,1.7,2.4\ntt,76.5,1.45,2.8,2.1,2.2,2.9\n"
          "ss_hot,40,0.75,2.5,1.8,1.9,2.5\nss_hot,76.5,1.41,3.0,2.3,2.4,3.0\n"
          "ff_hot,40,0.77,2.2,1.7,1.8,2.4\nff_hot,76.5,1.43,2.7,2.1,2.2,2.8\n")
    write(records / "tlp_max.csv", "corner,max_current_a,source_v,supply_peak_v\n"
          "tt,1.45,76.5,2.08\nss_hot,1.41,76.5,2.27\nff_hot,1.43,76.5,2.13\n")
    write(records / "zap_ps_wave.csv", "corner,time_ns,pad_v,supply_v,core_v,gate_v\n"
          "tt,0,0,0,0,0\ntt,50,2.8,2.08,2.93,1.8\nss_hot,0,0,0,0,0\nss_hot,50,3.0,2.27,2.95,1.7\n")
    write(records / "hbm_ps_wave.csv", "corner,time_ns,current_a,pad_v,supply_v,core_v,gate_v\n"
          "tt,0,0,0,0,0,0\ntt,20,1.2,5.6,1.89,2.89,1.8\nss_cold,0,0,0,0,0,0\nss_cold,20,1.2,5.9,1.97,2.97,1.7\n")
    write(records / "powered_wave.csv", "corner,time_ns,pad_v,supply_v,core_v,gate_v,trig_v\n"
          "tt,0,1.8,1.8,1.8,0,1.8\ntt,100,7.1,3.1,4.07,2.9,2.0\n"
          "ff_cold,0,1.98,1.98,1.98,0,1.98\nff_cold,100,7.3,3.3,4.38,3.1,2.2\n")
    write(records / "leak_temp.csv", "corner,temp_c,supply_na,pad_na,pad_signed_na\n"
          "tt,27,1.41,0.02,-0.02\ntt,85,50,0.18,-0.18\nff_hot,27,3,0.03,-0.03\nff_hot,85,92.7,0.18,-0.18\n")
    write(records / "pad_cap.csv", "corner,pad_v,added_pf\n"
          "tt,0,0.9\ntt,1.8,0.7\nss_hot,0,1.04\nss_hot,1.8,0.8\n")
    write(records / "noise.csv", "corner,freq_hz,core_nv_rthz\n"
          "tt,10,12\ntt,1000,4.1\nss_hot,10,13\nss_hot,1000,4.3\n")
    for corner in ("tt", "ss_hot", "ff_hot"):
        model = folder / "model" / corner
        write(model / "tlp_iv.csv", TLP_MODEL)
        write(model / "leak_temp.csv", "temp_c,pad_na,supply_na\n27,0.02,1.4\n85,0.18,90\n")
        write(model / "pad_cap.csv", "pad_v,added_pf\n0,0.9\n1.8,0.7\n")
        write(model / "noise.csv", "freq_hz,core_nv_rthz\n10,12\n1000,4.1\n")
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# parsing

def test_known_model_curve_in_rising_current(tmp_path):
    table = figures.read_table(write(tmp_path / "tlp_iv.csv", TLP_MODEL), ("current_a", "supply_v"))
    assert figures.curve(table, "current_a", "supply_v") == ([0.0, 0.5, 1.0], [0.0, 1.2, 1.9])


def test_records_split_by_corner(tmp_path):
    path = write(tmp_path / "noise.csv", "corner,freq_hz,core_nv_rthz\ntt,10,12\nss_hot,10,13\ntt,1000,4.1\n")
    split = figures.split_corners(figures.read_table(path, ("corner", "freq_hz", "core_nv_rthz")),
                                  ("tt", "ss_hot"), path)
    assert split["tt"] == {"freq_hz": [10.0, 1000.0], "core_nv_rthz": [12.0, 4.1]}
    assert split["ss_hot"] == {"freq_hz": [10.0], "core_nv_rthz": [13.0]}


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.InputError, match="missing"):
        figures.read_table(tmp_path / "absent.csv", ("pad_v", "added_pf"))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "pad_cap.csv", "pad_v,cap_pf\n0,0.9\n")
    with pytest.raises(figures.InputError, match="no column added_pf"):
        figures.read_table(path, ("pad_v", "added_pf"))


@pytest.mark.parametrize("line", ["0.9,abc", "0.9", "0.9,1.0,2.0", "0.9,nan", "garbled"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path / "pad_cap.csv", f"pad_v,added_pf\n0,0.9\n{line}\n")
    with pytest.raises(figures.InputError, match="line 3"):
        figures.read_table(path, ("pad_v", "added_pf"))


def test_header_alone_fails(tmp_path):
    path = write(tmp_path / "pad_cap.csv", "pad_v,added_pf\n")
    with pytest.raises(figures.InputError, match="no data"):
        figures.read_table(path, ("pad_v", "added_pf"))


def test_missing_corner_fails(tmp_path):
    path = write(tmp_path / "noise.csv", "corner,freq_hz,core_nv_rthz\ntt,10,12\n")
    table = figures.read_table(path, ("corner", "freq_hz", "core_nv_rthz"))
    with pytest.raises(figures.InputError, match="no rows at corner ss_hot"):
        figures.split_corners(table, ("tt", "ss_hot"), path)


def test_limits_come_from_the_lock():
    assert figures.limit("supply_pad_zap") == 4.0
    assert figures.limit("gate_positive_zap") == 4.5


# whole run

def test_every_picture_drawn(tmp_path):
    build = small_build(tmp_path / "build")
    assert figures.main([str(build), str(tmp_path / "out")]) == 0
    for name in figures.PICTURES:
        path = tmp_path / "out" / name
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 60_000


def test_one_missing_input_draws_nothing(tmp_path, capsys):
    build = small_build(tmp_path / "build")
    (build / "model" / "ss_hot" / "noise.csv").unlink()
    assert figures.main([str(build), str(tmp_path / "out")]) == 1
    assert "model/ss_hot/noise.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_input_draws_nothing(tmp_path, capsys):
    build = small_build(tmp_path / "build")
    write(build / "records" / "tlp_max.csv", "corner,max_current_a,source_v,supply_peak_v\ntt,1.45,76.5\n")
    assert figures.main([str(build), str(tmp_path / "out")]) == 1
    assert "tlp_max.csv, line 2" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_negative_leakage_refused_on_log_axis(tmp_path, capsys):
    build = small_build(tmp_path / "build")
    write(build / "model" / "tt" / "leak_temp.csv", "temp_c,pad_na,supply_na\n27,-0.02,1.4\n")
    assert figures.main([str(build), str(tmp_path / "out")]) == 1
    assert "log scale" in capsys.readouterr().err
