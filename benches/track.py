#!/usr/bin/env python3
"""Background recalibration and the power-up search of mace-driver, on transistors."""

import argparse
import os
import pathlib
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import ngspice  # noqa: E402

ROOT = ngspice.ROOT
WINDOWS = 6
START_DISPLACEMENT = 2
RELEASE = 3.25e-6
SEARCH_RETURN = 56e-6
TRACK_DELAY = 0.5e-6
FIRST_WINDOW = 9e-6
WINDOW_PERIOD = 21e-6
BUSY_CYCLES = 18
FINAL_FROM = 1.0e-6
FINAL_TO = 1.5e-6
SETTLE_BAND = 0.5e-3
RETURN_BAND = 10e-6
VIN_RETURN_DELAY = 0.1e-6
RAW_FILE = "track.raw"
XTRTOL = 7
SIM_ARGS = re.compile(r'sim_args=\["([^"]*)"\]')
BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
GAINS = (1, 2, 4)

SEARCH_DECK = """\
.param ripple=0 code=32 gain={gain}

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p
+ rf_half rf_quarter comp vdd vddl 0 mace_driver

.control
set num_threads=1

* search the corner's own code, MSB first, keeping a bit while the output stays positive
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found+$weight
{set_trial}
  op
  let vd = v(outp)-v(outn)
  if vd gt 0
    set found = "$&trial"
  end
end

* round to the nearer of the two codes around the crossing
let trial = $found
{set_trial}
op
let vd = v(outp)-v(outn)
set below = "$&vd"
set above = "$&vd"
if $found lt 63
  let trial = $found+1
{set_trial}
  op
  let vd = v(outp)-v(outn)
  set above = "$&vd"
end
let own_code = $found+(abs($above) lt abs($below))
print own_code
.endc
"""

TRACK_REQUEST = """\
* track request, raised {track_delay_us} us after busy falls while done is high
abridge [%vd(busy 0) %vd(done 0)] [dbusy ddone] track_in
.model track_in adc_bridge in_low={vddl_half} in_high={vddl_half}
atrack [~dbusy ddone] dtrack track_gate
.model track_gate d_and rise_delay={track_delay} fall_delay=10n
aout [dtrack] [%vd(track_src 0)] track_out
.model track_out dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
rtrack track_src track 100
"""

NO_TRACK_REQUEST = """\
* no track request, so the power-up search alone runs
vtrack track 0 0
"""

TRACK_DECK = """\
.param vocm_drop={vocm_drop} vin_hold={vin_hold}

* supplies and reference ramp in 1 us
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vsupl vddl_src 0 pwl(0 0 1u {vddl})
rsupl vddl_src vddl 1
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* vocm from the ADC through 1 kOhm, dropped to 0 V at vocm_drop in the review case
vcm vcm_src 0 pwl(0 0 1u 1.2 {{vocm_drop}} 1.2 {{vocm_drop+10n}} 0)
rcm vcm_src vocm 1k

* input at vocm through 50 ohm, vin_hold differential until {vin_return_us} us in the review case
vsp inp_src vcm_src pwl(0 {{vin_hold/2}} {vin_return} {{vin_hold/2}} {vin_return_end} 0)
vsn inn_src vcm_src pwl(0 {{-vin_hold/2}} {vin_return} {{-vin_hold/2}} {vin_return_end} 0)
rsp inp_src inp 50
rsn inn_src inn 50

* 1 MHz clock, reset release off the clock edges, a stored code loaded at release unless searching
vclk clk_src 0 pulse(0 {vddl} 0 {clock_edge} {clock_edge} {clock_high} 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {release} 0 {release_end} {vddl})
rrst rst_src rst_n 100
vload load 0 {load_level}
{code_sources}

{track_source}

* gain select from the parameter gain (1, 2 or 4)
.param gain={gain}
vgain1 gain1 0 {{vddl*(gain>3)}}
vgain0 gain0 0 {{vddl*(gain<2)}}

* logic and driver
xlogic clk rst_n comp track load gain1 gain0 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0
+ cal eq_l strobe done saturated busy round_n round_p half_n half_p rf_half rf_quarter vddl 0 cal_logic
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe round_n round_p half_n half_p
+ rf_half rf_quarter comp vdd vddl 0 mace_driver
cadc_p outp 0 2p
cadc_n outn 0 2p

.options method=gear maxord=2
* the same shunt as the driver bench, for its supply ramp
.options rshunt=1e12
.control
set num_threads=1
{trtol_line}
save outp outn busy done cal trim5 trim4 trim3 trim2 trim1 trim0
tran 5n {stop} 0 {max_step}
echo "progress: transient done"
set filetype=ascii
write {raw} v(outp) v(outn) v(busy) v(done) v(cal) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
"""


class TrackError(Exception):
    pass


def corner_value(name):
    try:
        return float(os.environ[f"SIGNOFF_{name}"])
    except (KeyError, ValueError):
        raise TrackError(f"SIGNOFF_{name} is not set to a number") from None


def parameter(name, default):
    text = os.environ.get(f"SIGNOFF_{name}", str(default))
    try:
        return float(text)
    except ValueError:
        raise TrackError(f"SIGNOFF_{name} is {text!r}, not a number") from None


def gain_setting():
    """The driver's gain from SIGNOFF_GAIN, 2 unless it is set."""
    gain = parameter("GAIN", 2)
    if gain not in GAINS:
        raise TrackError(f"SIGNOFF_GAIN is {gain:g}, not one of {', '.join(map(str, GAINS))}")
    return int(gain)


def trial_lines(vddl):
    """Control lines that set the fixture's logic sources from the vector trial."""
    lines = []
    for bit in range(6):
        lines += [f"  let level = {vddl:g}*(floor(trial/{2**bit})-2*floor(trial/{2**(bit + 1)}))",
                  '  set level = "$&level"',
                  f"  alter vlogic{bit} dc = $level"]
    return "\n".join(lines)


def logic_block(folder):
    """The cal_logic subcircuit, with each d_cosim program copied into folder under a lower-case name.

    ngspice lowercases the path in sim_args, and a program that it cannot find leaves the logic's
    outputs low or hangs the run without an error, so the deck names a relative lower-case path.
    """
    folder = pathlib.Path(folder)
    text = (ROOT / "benches" / "cal_logic.inc").read_text()
    paths = set(SIM_ARGS.findall(text))
    if not paths:
        raise TrackError("benches/cal_logic.inc holds no d_cosim sim_args")
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(paths):
        source = pathlib.Path(path.replace("$ROOT", str(ROOT)))
        if not source.is_file():
            raise TrackError(f"{source} does not exist; run make rtl first")
        local = source.name.lower()
        shutil.copyfile(source, folder / local)
        text = text.replace(f'sim_args=["{path}"]', f'sim_args=["./{local}"]')
    return text


def check_loaded(log):
    """Fail on the line that Icarus leaves in the log when d_cosim cannot open its program."""
    for line in log.splitlines():
        if "Unable to open input file" in line:
            raise TrackError(f"d_cosim loaded no logic: {line.strip()}")


def read_own_code(log):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "own_code" and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                break
            if value == int(value) and 0 <= value <= 63:
                return int(value)
            break
    raise TrackError("the search printed no own_code between 0 and 63")


def edges(time, level, threshold):
    """Rising and falling crossing times of a logic waveform, interpolated."""
    high = level > threshold
    rising, falling = [], []
    for k in np.nonzero(high[1:] != high[:-1])[0]:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = level[k], level[k + 1]
        at = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
        (rising if high[k + 1] else falling).append(at)
    return np.array(rising), np.array(falling)


def code_at(time, bits, threshold, at):
    """The trim code that the six logic lines hold at a time."""
    code = 0
    for level in bits:
        code = 2 * code + int(np.interp(at, time, level) > threshold)
    return code


def check_answered(logic, threshold, program):
    """Fail when done or busy never rose, which is what a d_cosim program that never loaded leaves."""
    silent = [name for name in ("done", "busy") if not np.any(logic[name] > threshold)]
    if silent:
        raise TrackError(f"{' and '.join(silent)} never rose, so the logic never answered; "
                         f"check that d_cosim loaded {program}")


def windows(time, busy, threshold, count=WINDOWS):
    """(start, end) of the first count busy pulses, each of which must end."""
    rising, falling = edges(time, busy, threshold)
    pairs = []
    for start in rising:
        later = falling[falling > start]
        if len(later) == 0:
            break
        pairs.append((start, later[0]))
    if len(pairs) < count:
        raise TrackError(f"{len(pairs)} tracking windows ended in the run, {count} needed")
    return pairs[:count]


def settle_time(time, vd, close, final, band, until):
    """Time from close until vd stays within band of final up to until, or None if it is outside at until."""
    span = (time > close) & (time <= until)
    at = np.concatenate([[close], time[span]])
    excess = np.abs(np.concatenate([[np.interp(close, time, vd)], vd[span]]) - final) - band
    if len(at) < 2:
        raise TrackError(f"too few points from {close * 1e6:.3f} to {until * 1e6:.3f} us")
    if excess[-1] > 0:
        return None
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    return at[k] + excess[k] / (excess[k] - excess[k + 1]) * (at[k + 1] - at[k]) - close


def figures(time, vd, logic, bits, threshold, own_code, gain):
    """Tracking figures of one run: codes, settling, final offset."""
    pairs = windows(time, logic["busy"], threshold)
    rising, _ = edges(time, logic["busy"], threshold)
    _, closing = edges(time, logic["cal"], threshold)
    start_code = code_at(time, bits, threshold, pairs[0][0] - 0.1e-6)
    codes = [start_code]
    settle = []
    settle_times = []
    finals = []
    for index, (start, end) in enumerate(pairs):
        codes.append(code_at(time, bits, threshold, end))

        # final value before anything else starts
        upto = end + FINAL_TO
        if upto > time[-1]:
            raise TrackError(f"the run ends {(upto - time[-1]) * 1e6:.2f} us before window {index + 1} settles")
        if np.any((rising > end) & (rising < upto)):
            raise TrackError(f"window {index + 2} starts before window {index + 1} settles")
        span = (time >= end + FINAL_FROM) & (time <= upto)
        if np.count_nonzero(span) < 2:
            raise TrackError(f"too few points after window {index + 1}")
        final = float(np.mean(vd[span]))
        finals.append(final)
        settle.append(abs(np.interp(end, time, vd) - final))

        # settling from the loop closing
        closes = closing[(closing > start) & (closing < end)]
        if len(closes) == 0:
            raise TrackError(f"cal never falls in window {index + 1}")
        taken = settle_time(time, vd, closes[-1], final, SETTLE_BAND * gain, upto)
        if taken is None:
            raise TrackError(f"window {index + 1} never settles: the output is still more than "
                             f"{SETTLE_BAND * 1e3:g} mV (input-referred) from its final value "
                             f"{(upto - closes[-1]) * 1e6:.2f} us after cal falls")
        settle_times.append(taken)

    changes = [k for k in range(1, WINDOWS + 1) if codes[k] != codes[k - 1]]
    return {
        "own_code": own_code,
        "start_code": start_code,
        "final_code": codes[-1],
        "code_distance": abs(codes[-1] - own_code),
        "offset_mv": abs(finals[-1]) / gain * 1e3,
        "settled_window": max(changes, default=0),
        "late_changes": sum(1 for k in changes if k > 4),
        "settle_mv": max(settle) / gain * 1e3,
        "settle_time_us": max(settle_times) * 1e6,
        "codes": codes[1:],
        "last_end": pairs[-1][1],
        "last_final": finals[-1],
    }


def check_return(time, vd, vin_return, last_end, final, gain):
    """Time from the held input's return until the output is within RETURN_BAND of the final offset.

    The input must return after the last window and the output must settle before the final offset is read.
    """
    if not last_end < vin_return < last_end + FINAL_FROM:
        raise TrackError(f"the held input returns at {vin_return * 1e6:.3f} us, outside "
                         f"{last_end * 1e6:.3f} to {(last_end + FINAL_FROM) * 1e6:.3f} us")
    taken = settle_time(time, vd, vin_return, final, RETURN_BAND * gain, last_end + FINAL_TO)
    if taken is None or vin_return + taken > last_end + FINAL_FROM:
        raise TrackError(f"the output is not within {RETURN_BAND * 1e6:g} uV (input-referred) of its final value "
                         f"{(last_end + FINAL_FROM) * 1e6:.3f} us, when the final offset is read after the held input")
    return taken


def search_figures(time, vd, logic, bits, threshold, own_code, gain):
    """Figures of a power-up search: the code that it ends on and the offset after the input returns."""
    rising, _ = edges(time, logic["done"], threshold)
    if len(rising) == 0:
        raise TrackError("done never rose, so the search never ended")
    if rising[0] > SEARCH_RETURN - FINAL_FROM:
        raise TrackError(f"done rose at {rising[0] * 1e6:.3f} us, less than {FINAL_FROM * 1e6:g} us before "
                         f"the input returns at {SEARCH_RETURN * 1e6:g} us")
    code = code_at(time, bits, threshold, SEARCH_RETURN)
    upto = SEARCH_RETURN + FINAL_TO
    if upto > time[-1]:
        raise TrackError(f"the run ends {(upto - time[-1]) * 1e6:.2f} us before the offset is read")
    span = (time >= SEARCH_RETURN + FINAL_FROM) & (time <= upto)
    if np.count_nonzero(span) < 2:
        raise TrackError("too few points after the input returns")
    final = float(np.mean(vd[span]))
    taken = settle_time(time, vd, SEARCH_RETURN, final, RETURN_BAND * gain, upto)
    if taken is None or taken > FINAL_FROM:
        raise TrackError(f"the output is not within {RETURN_BAND * 1e6:g} uV (input-referred) of its final value "
                         f"{FINAL_FROM * 1e6:g} us after the input returns, when the offset is read")
    return {
        "own_code": own_code,
        "code": code,
        "code_distance": abs(code - own_code),
        "offset_mv": abs(final) / gain * 1e3,
        "done_us": rising[0] * 1e6,
        "return_settle_us": taken * 1e6,
    }


def read_run(path):
    table = ngspice.read_raw(path)
    try:
        time = table["time"]
        vd = table["v(outp)"] - table["v(outn)"]
        logic = {name: table[f"v({name})"] for name in ("busy", "done", "cal")}
        bits = [table[f"v({name})"] for name in BITS]
    except KeyError as missing:
        raise TrackError(f"{path} has no vector {missing.args[0]}") from None
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise TrackError(f"{path}: the time vector must rise")
    return time, vd, logic, bits


def last_window_end():
    return FIRST_WINDOW + (WINDOWS - 1) * WINDOW_PERIOD + BUSY_CYCLES * 1e-6


def tolerance_lines(tight):
    """The driver bench's trtol, maximum step and clock edges, or the tight forms of make tolerance-compare."""
    if tight:
        return {"trtol_line": "", "max_step": "50n", "clock_edge": "2n", "clock_high": "498n"}
    return {"trtol_line": f"set xtrtol={XTRTOL}", "max_step": "100n", "clock_edge": "20n", "clock_high": "480n"}


def simulate(vocm_drop, vin_hold, gain, tight=False, search=False):
    header, netlist, folder = ngspice.environment()
    vdd = corner_value("VDD")
    vddl = corner_value("VDDL")
    folder.mkdir(parents=True, exist_ok=True)
    logic = logic_block(folder)

    # find the corner's own code by operating points, with the input at vocm
    own_search = "\n".join([ngspice.deck_head("mace-driver own trim code", header, netlist),
                            SEARCH_DECK.format(gain=gain, set_trial=trial_lines(vddl))])
    own_code = read_own_code(ngspice.run(own_search, folder, "track_search"))

    # run the power-up search, or load the displaced code and run the windows
    if search:
        print(f"track: own code {own_code}, power-up search", flush=True)
        start = 0
        title = "mace-driver power-up search"
        track_source = NO_TRACK_REQUEST
        vin_return = SEARCH_RETURN
        stop = SEARCH_RETURN + FINAL_TO + 0.5e-6
    else:
        start = min(own_code + START_DISPLACEMENT, 63)
        print(f"track: own code {own_code}, loading {start}", flush=True)
        title = "mace-driver tracking windows"
        track_source = TRACK_REQUEST.format(vddl=vddl, vddl_half=vddl / 2, track_delay=TRACK_DELAY,
                                            track_delay_us=f"{TRACK_DELAY * 1e6:g}")
        # The load takes three clock edges after release, and each track request two more to pass
        # the synchroniser, so windows open at 9 us and every 21 us after.
        vin_return = last_window_end() + VIN_RETURN_DELAY
        stop = last_window_end() + FINAL_TO + 1e-6
    code_sources = "\n".join(f"vcode{bit} code{bit} 0 {vddl * ((start >> bit) & 1):g}" for bit in range(6))
    if vin_hold:
        print(f"track: input held at {vin_hold:g} V differential until {vin_return * 1e6:g} us", flush=True)
    head = "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {ngspice.pdk_root() / ngspice.STANDARD_CELLS}", ngspice.analog_top(), logic])
    deck = TRACK_DECK.format(vdd=vdd, vddl=vddl, vocm_drop=vocm_drop, vin_hold=vin_hold, gain=gain,
                             load_level=0 if search else vddl, track_source=track_source,
                             vin_return=f"{vin_return:.9g}", vin_return_end=f"{vin_return + 2e-9:.9g}",
                             vin_return_us=f"{vin_return * 1e6:g}",
                             release=RELEASE, release_end=RELEASE + 2e-9, code_sources=code_sources,
                             stop=stop, raw=RAW_FILE, **tolerance_lines(tight))
    (folder / RAW_FILE).unlink(missing_ok=True)
    check_loaded(ngspice.run(head + "\n" + deck, folder, "track"))
    programs = ", ".join(str(folder / name) for name in SIM_ARGS.findall(logic))
    return own_code, vddl, folder / RAW_FILE, programs, vin_return if vin_hold else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="read an earlier run's raw file instead of simulating")
    parser.add_argument("--own-code", type=int, help="the corner's own code, with --raw")
    parser.add_argument("--vddl", type=float, help="the logic supply, with --raw")
    parser.add_argument("--tight", action="store_true", help="run at signoff's tolerance alone")
    parser.add_argument("--search", action="store_true", help="run the power-up search instead of the windows")
    parser.add_argument("--gain", type=int, choices=GAINS, help="the driver's gain (default SIGNOFF_GAIN, or 2)")
    parser.add_argument("--hold", type=float,
                        help="differential input held through the search or the windows, in V (default SIGNOFF_VIN_HOLD, or 0)")
    args = parser.parse_args(argv)

    try:
        vin_return = None
        if args.raw:
            if args.own_code is None or args.vddl is None:
                raise TrackError("--raw needs --own-code and --vddl")
            own_code, vddl, raw = args.own_code, args.vddl, args.raw
            gain = args.gain or 2
            program = "the program named in the deck's d_cosim sim_args"
        else:
            vocm_drop = parameter("VOCM_DROP", 1)
            vin_hold = args.hold if args.hold is not None else parameter("VIN_HOLD", 0)
            gain = args.gain or gain_setting()
            print(f"track: gain {gain}", flush=True)
            own_code, vddl, raw, program, vin_return = simulate(vocm_drop, vin_hold, gain, args.tight, args.search)
        time, vd, logic, bits = read_run(raw)
        check_answered(logic, vddl / 2, program)
        if args.search:
            result = search_figures(time, vd, logic, bits, vddl / 2, own_code, gain)
            print(f"track: search ended on code {result['code']} at {result['done_us']:.3f} us", flush=True)
            for name, value in result.items():
                print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
            return 0
        result = figures(time, vd, logic, bits, vddl / 2, own_code, gain)

        # check settling after the held input returns
        last_end = result.pop("last_end")
        last_final = result.pop("last_final")
        if vin_return is not None:
            taken = check_return(time, vd, vin_return, last_end, last_final, gain)
            print(f"track: output within {RETURN_BAND * 1e6:g} uV of its final value {taken * 1e6:.3f} us "
                  f"after the held input returns", flush=True)
    except (TrackError, ngspice.SimulationError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1

    print("track: codes after each window " + " ".join(map(str, result.pop("codes"))), flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
