"""Reset path at power-up with vmem above vth."""

import re
import time as clock

import numpy as np
import pytest

from conftest import CASES, ROOT
from regsyn.char import header as headers
from regsyn.char.run import run_ngspice, spice_init

CASE = CASES / "refractory_power_up.spice"
NETLISTS = ROOT / "build" / "netlist"
SUBCIRCUITS = {
    "comparator": ".subckt comparator vdd vss vbp vmem vth out",
    "refractory": ".subckt refractory vdd vss vbp cout vmem ileak spike",
}
TOKENS = ("${HEADER}", "${COMPARATOR}", "${REFRACTORY}")
WAVEFORM = "power_up.txt"
COLUMNS = ["time", "v(vdd)", "v(cout)", "v(xrefractory.reset)"]
CORNERS = headers.corners(ROOT / headers.LIMITS)

# Ramp and stop of the case's transient, in s
RAMP = 10e-6
STOP = 20e-6

# Below about 2 V the comparator's input pair cannot conduct with its minus input at vth (1.2 V), and the
# refractory's gates switch more slowly than the gate window allows, so the checks read the waveform from
# the first time vdd passes 2.0 V.
START_VOLTS = 2.0

# Allow 10 ns after each falling edge of cout for cout to reach the first inverter's threshold and for
# three gates to switch.
GATE_WINDOW = 10e-9

# Refractory budget of the plan (architecture, The neuron, Operation)
REFRACTORY_LIMIT = 150e-9

# Spikes after vdd settles, at least
LEAST_SPIKES = 2

# The run's last vdd may differ from the corner's by 1 %
SUPPLY_TOLERANCE = 0.01


class PowerUpError(Exception):
    """A power-up run that misses a check or cannot be read."""


# Bench and waveform


def netlists(folder):
    """The comparator's and the refractory's netlists, after checking that each holds its subcircuit."""
    paths = []
    for cell, line in SUBCIRCUITS.items():
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise PowerUpError(f"{path} is missing; run make layout first")
        if line not in path.read_text().splitlines():
            raise PowerUpError(f"{path} lacks the line '{line}'; run make layout again")
        paths.append(path)
    return paths


def bench_deck(case_text, header, comparator, refractory):
    """The case with its three include paths filled in."""
    deck = case_text
    for token, path in zip(TOKENS, (header, comparator, refractory)):
        if deck.count(token) != 1:
            raise PowerUpError(f"the case holds {token} {deck.count(token)} times, not once")
        deck = deck.replace(token, str(path))
    if "${" in deck:
        raise PowerUpError("the case holds a token that the test does not fill")
    return deck


def read_waveform(path):
    """The columns that wrdata wrote, by name, after checking the header and every row."""
    if not path.is_file():
        raise PowerUpError(f"{path}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise PowerUpError(f"{path}: the header reads {lines[0] if lines else ''!r}, not {' '.join(COLUMNS)}")
    if len(lines) < 3:
        raise PowerUpError(f"{path}: {len(lines) - 1} rows after the header, too few to read")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PowerUpError(f"{path}: {error}") from None
    if data.shape[1] != len(COLUMNS):
        raise PowerUpError(f"{path}: rows of {data.shape[1]} columns, not {len(COLUMNS)}")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


# Checks on the waveform


def edges(time, signal, level, rising):
    """Times at which signal crosses level upward or downward, interpolated between the samples either side."""
    above = signal > level
    after = np.nonzero(above[1:] != above[:-1])[0] + 1
    after = after[above[after] == rising]
    before = after - 1
    lead = signal[before] - level[before]
    lag = signal[after] - level[after]
    return time[before] + lead / (lead - lag) * (time[after] - time[before])


def check_waveform(time, vdd, cout, reset, supply, stop):
    """Fail on a missing, garbled or short waveform, or one whose vdd does not end at the corner's."""
    for name, values in (("time", time), ("vdd", vdd), ("cout", cout), ("reset", reset)):
        if values.ndim != 1 or values.size < 2:
            raise PowerUpError(f"{name} has {values.size} samples, too few to read; the waveform is missing")
        if values.size != time.size:
            raise PowerUpError(f"{name} holds {values.size} samples and time {time.size}")
        bad = np.nonzero(~np.isfinite(values))[0]
        if bad.size:
            raise PowerUpError(f"{name} is {values[bad[0]]} at sample {bad[0]}")
    backward = np.nonzero(np.diff(time) <= 0)[0]
    if backward.size:
        raise PowerUpError(f"time does not increase after sample {backward[0]}")
    if time[-1] < stop:
        raise PowerUpError(f"the run stopped at {time[-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")
    if abs(vdd[-1] - supply) > SUPPLY_TOLERANCE * supply:
        raise PowerUpError(f"vdd ends at {vdd[-1]:.4f} V, not at the corner's {supply} V")


def check_power_up(time, vdd, cout, reset, supply, stop=STOP, ramp=RAMP):
    """Check that reset asserts while cout is low, releases within the refractory limit and does not latch.

    Return the release delays in s and the number of spikes after vdd settled.
    """
    time, vdd, cout, reset = (np.asarray(values, dtype=float) for values in (time, vdd, cout, reset))
    check_waveform(time, vdd, cout, reset, supply, stop)
    half = vdd / 2

    # Start where the logic works
    passed = np.nonzero(vdd >= START_VOLTS)[0]
    if passed.size == 0:
        raise PowerUpError(f"vdd never reaches {START_VOLTS} V")
    start = time[passed[0]]
    print(f"vdd passes {START_VOLTS} V at {start * 1e6:.4f} us")

    # Reset asserts while cout is low
    cout_falls = edges(time, cout, half, rising=False)
    low = (time >= start) & (cout < half)
    waiting = np.nonzero(low & (reset <= half))[0]
    for index in waiting:
        earlier = cout_falls[cout_falls <= time[index]]
        where = f"at {time[index] * 1e6:.4f} us, reset is {reset[index]:.3f} V while cout is {cout[index]:.3f} V"
        if earlier.size == 0:
            raise PowerUpError(f"{where} with no falling edge of cout before it")
        since = time[index] - earlier[-1]
        if since > GATE_WINDOW:
            raise PowerUpError(f"{where}, {since * 1e9:.1f} ns after cout fell, past the {GATE_WINDOW * 1e9:.0f} ns "
                               "gate window")
    print(f"reset asserts: cout is low at {np.count_nonzero(low)} samples after the start, and reset is high "
          f"at all of them but {waiting.size} within {GATE_WINDOW * 1e9:.0f} ns of a falling edge of cout")

    # Reset releases within the refractory limit
    cout_rises = edges(time, cout, half, rising=True)
    reset_falls = edges(time, reset, half, rising=False)
    releases = reset_falls[reset_falls >= start]
    if releases.size == 0:
        raise PowerUpError(f"reset never falls after vdd passes {START_VOLTS} V")
    delays = []
    for fall in releases:
        earlier = cout_rises[cout_rises <= fall]
        if earlier.size == 0:
            raise PowerUpError(f"reset falls at {fall * 1e6:.4f} us with no rising edge of cout before it")
        delays.append(fall - earlier[-1])
        print(f"reset releases at {fall * 1e6:.4f} us, {delays[-1] * 1e9:.1f} ns after cout rose")
    longest = int(np.argmax(delays))
    if delays[longest] > REFRACTORY_LIMIT:
        raise PowerUpError(f"reset releases at {releases[longest] * 1e6:.4f} us, {delays[longest] * 1e9:.1f} ns "
                           f"after cout rose, past the {REFRACTORY_LIMIT * 1e9:.0f} ns limit")
    print(f"reset releases: longest {delays[longest] * 1e9:.1f} ns of {len(delays)}, "
          f"within {REFRACTORY_LIMIT * 1e9:.0f} ns")

    # No latch
    if reset[-1] > half[-1]:
        raise PowerUpError(f"reset is {reset[-1]:.3f} V at the end, {time[-1] * 1e6:.4f} us, so it latched")
    rises = edges(time, reset, half, rising=True)
    spikes = rises[rises >= ramp]
    print(f"no latch: reset is {reset[-1]:.3f} V at the end, and {spikes.size} spikes follow {ramp * 1e6:.1f} us, at "
          + ", ".join(f"{spike * 1e6:.4f}" for spike in spikes) + " us")
    if spikes.size < LEAST_SPIKES:
        raise PowerUpError(f"the neuron fired {spikes.size} times after vdd settled, fewer than {LEAST_SPIKES}")
    return delays, spikes.size


# Checks on synthetic waveforms

# Spikes after the ramp, as the first nanosecond at which cout is low
SPIKES = (10800, 12700, 14600, 16500, 18400)

# The power-up trip, with cout low from 6.5 to 7.3 us
TRIP = (6500, 7300)


def synthetic(cout_low, reset_high, supply=3.3, samples=20001):
    """Waveforms on a 1 ns grid, vdd ramped to supply in 10 us, cout low and reset high over [first, end) in ns."""
    time = np.arange(samples) / 1e9
    vdd = supply * np.minimum(time / RAMP, 1.0)
    cout = vdd.copy()
    reset = np.zeros(samples)
    for first, end in cout_low:
        cout[first:end] = 0.0
    for first, end in reset_high:
        reset[first:end] = vdd[first:end]
    return time, vdd, cout, reset


def healthy(release=70):
    """cout low for 200 ns a spike, reset rising 3 ns after cout falls and falling release ns after cout rises."""
    cout_low = [TRIP] + [(first, first + 200) for first in SPIKES]
    reset_high = [(first + 3, end + release) for first, end in cout_low]
    return cout_low, reset_high


def start_index():
    _, vdd, _, _ = synthetic([], [])
    return int(np.argmax(vdd >= START_VOLTS))


def test_a_healthy_power_up_passes():
    delays, spikes = check_power_up(*synthetic(*healthy()), supply=3.3)
    assert spikes == len(SPIKES)
    assert len(delays) == 1 + len(SPIKES)
    assert delays == pytest.approx([70e-9] * len(delays), abs=1e-12)


def test_reset_that_drops_while_cout_is_low_fails():
    cout_low, reset_high = healthy()
    reset_high[2] = (SPIKES[1] + 3, SPIKES[1] + 100)
    print(f"reset falls at {SPIKES[1] + 100} ns while cout stays low to {SPIKES[1] + 200} ns")
    message = r"at 12\.8000 us, reset is 0\.000 V while cout is 0\.000 V, 100\.5 ns after cout fell"
    with pytest.raises(PowerUpError, match=message):
        check_power_up(*synthetic(cout_low, reset_high), supply=3.3)


@pytest.mark.parametrize("lag, passes", [(10, True), (11, False)])
def test_reset_rises_within_the_gate_window(lag, passes):
    # With reset rising lag ns after cout falls, its last low sample lies lag - 0.5 ns after cout's crossing
    cout_low, reset_high = healthy()
    reset_high[3] = (SPIKES[2] + lag, SPIKES[2] + 270)
    print(f"reset rises {lag} ns after cout falls")
    waveform = synthetic(cout_low, reset_high)
    if passes:
        check_power_up(*waveform, supply=3.3)
    else:
        with pytest.raises(PowerUpError, match=r"10\.5 ns after cout fell, past the 10 ns gate window"):
            check_power_up(*waveform, supply=3.3)


@pytest.mark.parametrize("extra, passes", [(0, True), (1, False)])
def test_cout_low_without_reset_counts_from_the_start_level(extra, passes):
    # cout falls at 5 us with no reset, and rises again one sample before or at the first sample past 2.0 V
    first = start_index()
    cout_low, reset_high = healthy()
    cout_low.append((5000, first + extra))
    print(f"vdd passes {START_VOLTS} V at sample {first}; cout low without reset up to sample {first + extra - 1}")
    waveform = synthetic(cout_low, reset_high)
    if passes:
        check_power_up(*waveform, supply=3.3)
    else:
        with pytest.raises(PowerUpError, match=r"at 6\.0610 us, reset is 0\.000 V while cout is 0\.000 V, 1061\.5 ns"):
            check_power_up(*waveform, supply=3.3)


@pytest.mark.parametrize("which", [0, -1])
@pytest.mark.parametrize("release, passes", [(149, True), (151, False)])
def test_a_release_against_the_limit(which, release, passes):
    # Make the first or the last release the slow one; the others take 60 ns
    cout_low, reset_high = healthy(release=60)
    first, end = cout_low[which]
    reset_high[which] = (first + 3, end + release)
    print(f"release {which}: {release} ns after cout rises")
    waveform = synthetic(cout_low, reset_high)
    if passes:
        delays, _ = check_power_up(*waveform, supply=3.3)
        assert max(delays) == pytest.approx(release * 1e-9, abs=1e-12)
        assert delays[which] == max(delays)
    else:
        with pytest.raises(PowerUpError, match=r"151\.0 ns after cout rose, past the 150 ns limit"):
            check_power_up(*waveform, supply=3.3)


@pytest.mark.parametrize("cout_stays_low", [False, True])
def test_a_reset_high_to_the_end_is_a_latch(cout_stays_low):
    cout_low, reset_high = healthy()
    first, end = cout_low[-1]
    if cout_stays_low:
        cout_low[-1] = (first, 20001)
    reset_high[-1] = (first + 3, 20001)
    print(f"reset stays high from {first + 3} ns to the end, cout {'low' if cout_stays_low else 'high'}")
    with pytest.raises(PowerUpError, match=r"reset is 3\.300 V at the end, 20\.0000 us, so it latched"):
        check_power_up(*synthetic(cout_low, reset_high), supply=3.3)


@pytest.mark.parametrize("spikes, passes", [(SPIKES[:2], True), (SPIKES[:1], False), ((7800, 8800, 10800), False)])
def test_spikes_after_vdd_settles(spikes, passes):
    cout_low = [TRIP] + [(first, first + 200) for first in spikes]
    reset_high = [(first + 3, end + 70) for first, end in cout_low]
    print(f"spikes at {spikes} ns, settled from {RAMP * 1e9:.0f} ns")
    waveform = synthetic(cout_low, reset_high)
    if passes:
        assert check_power_up(*waveform, supply=3.3)[1] == 2
    else:
        with pytest.raises(PowerUpError, match="the neuron fired 1 times after vdd settled, fewer than 2"):
            check_power_up(*waveform, supply=3.3)


@pytest.mark.parametrize("supply, passes", [(2.0, True), (1.99, False)])
def test_vdd_must_reach_the_start_level(supply, passes):
    print(f"vdd ramps to {supply} V")
    waveform = synthetic(*healthy(), supply=supply)
    if passes:
        check_power_up(*waveform, supply=supply)
    else:
        with pytest.raises(PowerUpError, match="vdd never reaches 2.0 V"):
            check_power_up(*waveform, supply=supply)


def test_cout_low_from_the_first_sample_fails():
    # cout sits at vss from time 0 to 7 us, so it has no falling edge to measure the gate window from
    print("cout low from time 0 with reset low")
    with pytest.raises(PowerUpError, match="reset is 0.000 V while cout is 0.000 V with no falling edge of cout"):
        check_power_up(*synthetic([(0, 7000)], []), supply=3.3)


def test_a_release_with_no_rise_of_cout_before_it_fails():
    # cout starts above vdd/2 and never leaves it, and reset pulses once after the start level
    time, vdd, cout, reset = synthetic([], [(6100, 6200)])
    cout[0] = 0.1
    print("reset pulses at 6.1 us while cout stays high from time 0")
    with pytest.raises(PowerUpError, match=r"reset falls at 6\.1995 us with no rising edge of cout before it"):
        check_power_up(time, vdd, cout, reset, supply=3.3)


def test_reset_that_never_releases_fails():
    print("reset low and cout high throughout")
    waveform = synthetic([], [])
    with pytest.raises(PowerUpError, match="reset never falls after vdd passes 2.0 V"):
        check_power_up(*waveform, supply=3.3)


@pytest.mark.parametrize("samples, passes", [(20001, True), (20000, False)])
def test_a_run_that_stopped_early_fails(samples, passes):
    waveform = synthetic(*healthy(), samples=samples)
    print(f"last sample at {waveform[0][-1] * 1e6:.4f} us")
    if passes:
        check_power_up(*waveform, supply=3.3)
    else:
        with pytest.raises(PowerUpError, match=r"the run stopped at 19\.9990 us, before 20\.0000 us"):
            check_power_up(*waveform, supply=3.3)


@pytest.mark.parametrize("ratio, passes", [(0.991, True), (1.009, True), (0.989, False), (1.011, False)])
def test_vdd_must_end_at_the_corner_s(ratio, passes):
    # The waveform's vdd ends at 3.3 V; the corner's supply is 3.3 V divided by ratio
    supply = 3.3 / ratio
    print(f"corner vdd {supply:.4f} V against 3.3 V at the end")
    waveform = synthetic(*healthy())
    if passes:
        check_power_up(*waveform, supply=supply)
    else:
        with pytest.raises(PowerUpError, match=r"vdd ends at 3\.3000 V, not at the corner's"):
            check_power_up(*waveform, supply=supply)


def garble(change):
    time, vdd, cout, reset = synthetic(*healthy())
    return change(time, vdd, cout, reset)


@pytest.mark.parametrize("label, change, message", [
    ("cout is nan", lambda t, v, c, r: (t, v, np.where(t == 12e-6, np.nan, c), r), "cout is nan at sample 12000"),
    ("reset is cut short", lambda t, v, c, r: (t, v, c, r[:-5]), "reset holds 19996 samples and time 20001"),
    ("time runs back", lambda t, v, c, r: (np.where(t == 3e-6, 1e-6, t), v, c, r), "time does not increase after"),
    ("no samples", lambda t, v, c, r: (t[:0], v[:0], c[:0], r[:0]), "time has 0 samples, too few to read"),
    ("one sample", lambda t, v, c, r: (t[:1], v[:1], c[:1], r[:1]), "time has 1 samples, too few to read"),
])
def test_a_garbled_waveform_fails(label, change, message):
    print(f"garbled: {label}")
    with pytest.raises(PowerUpError, match=message):
        check_power_up(*garble(change), supply=3.3)


# Reading what ngspice wrote


def wrdata_text(rows, header=" ".join(COLUMNS)):
    return f" {header} \n" + "".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows)


def test_the_reader_returns_each_column(tmp_path):
    path = tmp_path / WAVEFORM
    path.write_text(wrdata_text([(0.0, 0.0, 0.1, 0.2), (1e-9, 3.3e-4, 0.3, 0.4), (2e-9, 6.6e-4, 0.5, 0.6)]))
    columns = read_waveform(path)
    print({name: list(values) for name, values in columns.items()})
    assert list(columns) == COLUMNS
    assert columns["v(cout)"] == pytest.approx([0.1, 0.3, 0.5])
    assert columns["v(xrefractory.reset)"] == pytest.approx([0.2, 0.4, 0.6])


@pytest.mark.parametrize("label, text, message", [
    ("renamed reset", wrdata_text([(0, 0, 0, 0)] * 2, "time v(vdd) v(cout) v(reset)"), "the header reads"),
    ("no header", wrdata_text([(0, 0, 0, 0)] * 2).split("\n", 1)[1], "the header reads"),
    ("empty file", "", "the header reads ''"),
    ("unparsed value", wrdata_text([(0, 0, 0, 0)]) + " 1.0e-09 3.3e-04 high 0.0 \n", "could not convert string 'high'"),
    ("short row", wrdata_text([(0, 0, 0, 0)]) + " 1.0e-09 3.3e-04 0.0 \n", "number of columns changed from 4 to 3"),
    ("three columns", wrdata_text([(0, 0, 0)] * 2), "rows of 3 columns, not 4"),
    ("one row", wrdata_text([(0, 0, 0, 0)]), "1 rows after the header, too few to read"),
    ("header only", wrdata_text([]), "0 rows after the header, too few to read"),
])
def test_the_reader_refuses_a_garbled_file(tmp_path, label, text, message):
    path = tmp_path / WAVEFORM
    path.write_text(text)
    print(f"garbled file: {label}")
    with pytest.raises(PowerUpError, match=message):
        read_waveform(path)


def test_the_reader_refuses_a_missing_file(tmp_path):
    print(f"reading {tmp_path / WAVEFORM}, which ngspice did not write")
    with pytest.raises(PowerUpError, match="ngspice wrote no waveform"):
        read_waveform(tmp_path / WAVEFORM)


# The case and its netlists


def test_the_case_holds_the_timing_and_columns_that_the_checks_read():
    lines = CASE.read_text().splitlines()
    print(f"reading {CASE.name}")
    assert lines[0].startswith("* ")
    assert "Vdd vdd 0 PWL(0 0 10u {vdd})" in lines
    assert "tran 1n 20u 0 1n uic" in lines
    assert ".ic v(vmem)=1.7" in lines
    assert f"wrdata {WAVEFORM} " + " ".join(COLUMNS[1:]) in lines
    assert not any(line.lower().startswith(".subckt") for line in lines)


def test_the_deck_fills_every_include(tmp_path):
    deck = bench_deck(CASE.read_text(), tmp_path / "header.spice", tmp_path / "comparator.spice",
                      tmp_path / "refractory.spice")
    print("\n".join(line for line in deck.splitlines() if line.startswith(".include")))
    for name in ("header", "comparator", "refractory"):
        assert f".include {tmp_path / name}.spice" in deck.splitlines()
    assert "${" not in deck


@pytest.mark.parametrize("token", TOKENS)
def test_a_case_without_a_token_fails(tmp_path, token):
    text = CASE.read_text().replace(token, "missing.spice")
    print(f"case without {token}")
    with pytest.raises(PowerUpError, match=re.escape(f"the case holds {token} 0 times, not once")):
        bench_deck(text, tmp_path / "h", tmp_path / "c", tmp_path / "r")


@pytest.mark.parametrize("present", [[], ["comparator"], ["refractory"]])
def test_a_missing_netlist_asks_for_make_layout(tmp_path, present):
    for cell in present:
        (tmp_path / f"{cell}.spice").write_text(SUBCIRCUITS[cell] + "\n.ends\n")
    absent = [cell for cell in SUBCIRCUITS if cell not in present][0]
    print(f"netlists present: {present}")
    with pytest.raises(PowerUpError, match=rf"{absent}\.spice is missing; run make layout first"):
        netlists(tmp_path)


def test_a_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "comparator.spice").write_text(SUBCIRCUITS["comparator"] + "\n.ends\n")
    (tmp_path / "refractory.spice").write_text(".subckt refractory vdd vss vbp cout vmem spike ileak\n.ends\n")
    print("refractory netlist with spike and ileak swapped")
    with pytest.raises(PowerUpError, match="refractory.spice lacks the line"):
        netlists(tmp_path)


# The comparator and the refractory at each corner


@pytest.mark.parametrize("name", list(CORNERS))
def test_the_reset_path_powers_up_without_latching(tmp_path, name):
    corner = CORNERS[name]
    comparator, refractory = netlists(NETLISTS)
    header = tmp_path / "header.spice"
    header.write_text(headers.header(corner))
    deck = bench_deck(CASE.read_text(), header, comparator, refractory)

    # Run the case in a folder of its own
    print(f"{name}: running {CASE.name} at {corner['vdd']} V and {corner['temp']} C", flush=True)
    started = clock.monotonic()
    run_ngspice(deck, tmp_path, spice_init(tmp_path, headers.kit_models()))
    print(f"{name}: ngspice ran {clock.monotonic() - started:.1f} s")

    columns = read_waveform(tmp_path / WAVEFORM)
    delays, spikes = check_power_up(columns["time"], columns["v(vdd)"], columns["v(cout)"],
                                    columns["v(xrefractory.reset)"], supply=corner["vdd"])
    print(f"{name}: releases " + ", ".join(f"{delay * 1e9:.1f}" for delay in delays) + f" ns, {spikes} spikes")
