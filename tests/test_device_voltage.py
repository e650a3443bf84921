"""The device voltage check against a run whose answer is known."""

import shutil
import subprocess

import pytest

import device_voltage
from test_measure import CASES


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("device_voltage")
    shutil.copy(CASES / "device_voltage.sp", folder)
    subprocess.run(["ngspice", "-b", "device_voltage.sp"], cwd=folder, capture_output=True, check=True)
    return folder / "device_voltage.listing", folder / "device_voltage.raw"


def check(listing_text, raw):
    found = device_voltage.devices(listing_text)
    return device_voltage.stress(found, *device_voltage.read_raw(raw))


def test_known_answer(run):
    listing, raw = run
    rows = check(listing.read_text(), raw)
    assert len(rows) == 2
    (first, name, pair, when), (second, other, other_pair, other_when) = rows
    assert first == pytest.approx(2.5, abs=1e-6) and pair == "dg" and "pfet_01v8" in name
    assert 40.9e-9 < when < 50.1e-9
    assert second == pytest.approx(2.1, abs=1e-6) and other_pair == "db" and "nfet_01v8" in other
    assert 10.9e-9 < other_when < 20.1e-9


def test_worst_is_found_in_either_order(run):
    listing, raw = run
    text = listing.read_text()
    reordered = "\n".join(reversed(text.splitlines()))
    assert [row[1] for row in check(text, raw)] == [row[1] for row in check(reordered, raw)]
    assert check(reordered, raw)[0][0] == pytest.approx(2.5, abs=1e-6)


def test_report_prints_the_figure(run, capsys):
    device_voltage.report(*run)
    printed = capsys.readouterr().out
    assert "max_device_v = 2.5\n" in printed
    assert "devices_over_1v8 = 2\n" in printed


def test_truncated_raw_fails(run, tmp_path):
    listing, raw = run
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(device_voltage.InputError):
        check(listing.read_text(), cut)


def test_text_that_is_no_raw_file_fails(run, tmp_path):
    listing, raw = run
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nValues:\n0 1\n")
    with pytest.raises(device_voltage.InputError):
        check(listing.read_text(), garbled)


def test_listing_without_devices_fails(run):
    listing, raw = run
    with pytest.raises(device_voltage.InputError):
        check("1 : r1 a 0 1k\n", raw)


def test_node_missing_from_the_raw_file_fails(run):
    listing, raw = run
    with pytest.raises(device_voltage.InputError):
        check(listing.read_text().replace(" g1 ", " nowhere "), raw)


def test_cut_device_line_fails(run):
    listing, raw = run
    with pytest.raises(device_voltage.InputError):
        check(listing.read_text() + "\n    13 : m.xcut.msky130_fd_pr__nfet_01v8 d1 g1\n", raw)
