"""Model bench: block simulations at the corner, the error model, and one transistor threshold."""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402

from hit_bench import HIT_START, Bench, deck as hit_deck  # noqa: E402
from hitlib import BoundError, bisect, bisect_within, charge, crossing, steps_to_resolve, trim_bits, value_at, window_max  # noqa: E402
from model import forms  # noqa: E402
from model.error import ErrorModel  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from ngshared import SimulationError, Spice  # noqa: E402
from probes import ProbeError, Resolver  # noqa: E402

TEST_TEMP, TEST_VDD = 27.0, 1.8
SAMPLES = 8
FIRST_SEED = 1001
RESOLUTION = 1.03
UPSET_RESOLUTION = 1.15
# the transistor bisection starts this far either side of the model's threshold, three steps from 3 %
BRACKET = 1.12
EXPANSIONS = 3
# the upset bisection stops once a quiet read bounds p_miss below this
MISS_FLOOR = 1e-12
NOISE_BAND = (1e3, 1e9)
JUNCTION_SWEEP = (0.0, 8e-6, 0.5e-6)
# a 5 ns pull on OUTA, after the sensor deck's reset and before its ramp
LATCH_START, LATCH_WIDTH = 0.7e-6, 5e-9
LATCH_RANGE = (1e-6, 32e-6)
# the pull at test conditions is bisected first within this factor of the corner's
LATCH_GUESS = 1.5
# the ramp trips by 4.2 us at every corner; a run that has not tripped by then is repeated to the ramp's end
RAMP_STOPS = (6e-6, 10e-6)
# ngspice drops the names past about a thousand characters of one save line
SAVE_CHUNK = 8


def slice_deck(header, netlist):
    """The hit bench's deck of gw_slice and gw_sensor, without KLU (it breaks .noise), with DC currents
    into the tap and into the hit span."""
    text = hit_deck(header, netlist)
    edits = [
        (".option klu\n", ""),
        ("IACP 0 pwtap DC 0 AC {acp}", "IACP 0 pwtap DC 0 AC {acp}\nIWELL 0 xs.s4pwa0 DC 0"),
    ]
    for old, new in edits:
        if old not in text:
            raise ValueError(f"the hit bench's deck no longer holds {old.strip()!r}")
        text = text.replace(old, new, 1)
    return text


def sensor_deck(header, netlist):
    """gw_sensor alone on the array's junctions (gw_array_load), code 15, with the sensor bench's slow ramp into the p-well."""
    return "\n".join([
        "* grey-well model bench, p-well trip on a slow ramp",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/netlist/gw_sensor.sp",
        f".include {ROOT}/netlist/gw_array_load.sp",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "RT0 t0 vdd 1k",
        "RT1 t1 vdd 1k",
        "RT2 t2 vdd 1k",
        "RT3 t3 vdd 1k",
        "RIP injp vss 1k",
        "RIN injn vss 1k",
        "RAI ain vss 1k",
        "VRST rsts 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.5u {vdd} 0.5001u 0)",
        "RRST rsts rst 1k",
        "X1 nwtap pwtap t0 t1 t2 t3 rst injp injn ain flag alarm vdd vss gw_sensor",
        "CFLAG flag vss 10f",
        "CALARM alarm vss 10f",
        "XARRAY vdd vss nwtap pwtap gw_array_load",
        "IRP vss pwtap pwl(0 0 1u 0 10u 8u 10.01u 0)",
        ".param pull=0",
        f"IPULL x1.xbbics.outa vss PULSE(0 {{pull}} {LATCH_START:g} 100p 100p {LATCH_WIDTH - 100e-12:g} 1)",
    ])


def seeded_header(text, seed):
    """The header with its fixed seed replaced. ngspice reseeds from the deck's .option seed at every
    reset, so setseed alone draws the same mismatch each time."""
    result, count = re.subn(r"(?im)^(\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise ValueError("the header has no single .option seed to replace")
    return result


def save(spice, names):
    for start in range(0, len(names), SAVE_CHUNK):
        spice.command("save " + " ".join(names[start:start + SAVE_CHUNK]))


class Sensor:
    """Slow-ramp trips of gw_sensor alone: nominal, and over fixed-seed mismatch samples."""

    def __init__(self, spice, header, netlist, folder):
        self.spice, self.header, self.netlist, self.folder = spice, Path(header), netlist, Path(folder)
        resolver = Resolver(Path(netlist).read_text(), {"x1": "gw_sensor"})
        self.trigger = resolver.names("@m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]")
        self.hold = resolver.names("@m.x1.xbbics.xmph.msky130_fd_pr__pfet_01v8_lvt[id]")

    def trip(self, vdd, temperature, currents=False):
        """Absolute tap voltage and rise above rest when FLAG passes VDD/2 on the ramp, and with currents,
        MN2's and MPH's currents at that moment."""
        for stop in RAMP_STOPS:
            self.spice._reset({"vdd": vdd}, temperature)
            save(self.spice, ["time", "v(flag)", "v(pwtap)"] + (self.trigger + self.hold if currents else []))
            self.spice.command(f"tran 10n {stop:g}")
            time_, flag, tap = (self.spice.vector(name) for name in ("time", "v(flag)", "v(pwtap)"))
            if window_max(time_, flag, 0.6e-6, 0.95e-6) > vdd / 2:
                raise SimulationError("FLAG was high before the ramp")
            when = crossing(time_, flag, vdd / 2, 1e-6)
            if math.isfinite(when):
                break
        else:
            raise SimulationError("the ramp did not set FLAG")
        level = value_at(time_, tap, when)
        trip = (level, level - value_at(time_, tap, 0.9e-6))
        if not currents:
            return trip

        def current(names):
            return sum(abs(value_at(time_, self.spice.vector(name), when)) for name in names)
        return trip + (current(self.trigger), current(self.hold))

    def pulls(self, amplitude, vdd, temperature):
        """Whether a 5 ns current pulled from OUTA sets FLAG, with the well at rest."""
        self.spice._reset({"vdd": vdd, "pull": amplitude}, temperature)
        self.spice.command("save time v(flag)")
        self.spice.command(f"tran 1n {LATCH_START + 100e-9:g}")
        time_, flag = self.spice.vector("time"), self.spice.vector("v(flag)")
        if window_max(time_, flag, 0.6e-6, LATCH_START) > vdd / 2:
            raise SimulationError("FLAG was high before the pull on OUTA")
        return window_max(time_, flag, LATCH_START, LATCH_START + 100e-9) > vdd / 2

    def latch_pull(self, vdd, temperature, guess=None):
        """Least pull on OUTA that sets FLAG (A), by bisection to 3 %, first near the guess if one is given."""
        bracket = (guess / LATCH_GUESS, guess * LATCH_GUESS) if guess else LATCH_RANGE
        flipped = bisect_within(lambda amplitude: self.pulls(amplitude, vdd, temperature), bracket, LATCH_RANGE,
                                lambda low, high: steps_to_resolve(low, high, RESOLUTION))[1]
        self.spice.command("alterparam pull=0")
        return flipped

    def run(self, conditions, seed=None):
        header = self.header
        if seed is not None:
            header = self.folder / f"header_seed{seed}.spice"
            header.write_text(seeded_header(self.header.read_text(), seed))
        self.spice.load(sensor_deck(header, self.netlist))
        if seed is not None:
            self.spice.command("alterparam mc_mm_switch=1")
        trips = [self.trip(vdd, temperature, currents=seed is None) for vdd, temperature in conditions]
        if seed is None:
            pulls = []
            for vdd, temperature in conditions:
                pulls.append(self.latch_pull(vdd, temperature, pulls[0] if pulls else None))
            trips = [trip + (pull,) for trip, pull in zip(trips, pulls)]
        self.spice.command("remcirc")
        return trips


class Slice(Bench):
    """The hit bench's circuit with the model's block simulations."""

    def flags(self, code):
        """Search step at one code, as the test control runs it: both reference pulses, each after a
        reset, flagged and FLAG low before each."""
        flagged_p, flagged_n, quiet = self.search_step(code)
        both = flagged_p and flagged_n
        print(f"search code {code}: flagged {int(both)} quiet {int(quiet)}", flush=True)
        return both and quiet

    def search(self):
        """The least code that flags (code - 1 quiet, code flagged), by bisection over the codes. A code
        above a flagging one flags too, so code 15 is run only when every code tried below it stayed quiet."""
        quiet, held = -1, 15
        while held - quiet > 1:
            middle = (quiet + held) // 2
            if self.flags(middle):
                held = middle
            else:
                quiet = middle
        if held == 15 and not self.flags(15):
            return None
        return held

    def detects(self, amplitude):
        """Whether a p-well hit sets FLAG within the window, FLAG low before it. The run stops at the
        window's end, since the cell's state is not needed."""
        key = ("detect", amplitude, self.code, self.vdd, self.temp)
        if key not in self.cache:
            stop = HIT_START + forms.FLAG_WINDOW
            time_, wave = self.spice.transient(0.5e-9, stop, self.values(ap=amplitude, trst=10e-9), self.temp, ["v(flag)"])
            flag = wave["v(flag)"]
            flagged = window_max(time_, flag, HIT_START, stop) > self.vdd / 2
            quiet = window_max(time_, flag, 20e-9, HIT_START) < self.vdd / 2
            self.cache[key] = flagged and quiet
            print(f"trial pwell code {self.code} {amplitude * 1e6:.4g} ua: flag {int(flagged)}", flush=True)
        return self.cache[key]

    def legs(self, codes):
        """R_leg at 1 kHz at each code: voltage across the legs per ampere into the tap. The trim sources
        are altered between the runs, because a reset of the slice takes about a second."""
        self.code = codes[0]
        self.spice._reset(self.values(acp=1), self.temp)
        self.spice.command("save v(pwtap) v(xsen.pwref)")
        legs = []
        for code in codes:
            for bit, level in enumerate(trim_bits(code)):
                self.spice.command(f"alter vt{bit} dc = {level * self.vdd:g}")
            self.spice.command("ac lin 1 1e3 1e3")
            legs.append((self.spice.complex_vector("v(pwtap)")[0] - self.spice.complex_vector("v(xsen.pwref)")[0]).real)
        return legs

    def junctions(self):
        """DC sweep of a current into the hit span: tap rise and the current lost to the array's junctions."""
        start, stop, step = JUNCTION_SWEEP
        self.spice._reset(self.values(), self.temp)
        self.spice.command("save v(pwtap) " + " ".join(f"@r.xs.rpt{k}[i]" for k in range(5)))
        self.spice.command(f"dc iwell {start:g} {stop:g} {step:g}")
        tap = self.spice.vector("v(pwtap)")
        reached = np.abs(sum(self.spice.vector(f"@r.xs.rpt{k}[i]") for k in range(5)))
        injected = np.arange(tap.size) * step + start
        if tap.size != round((stop - start) / step) + 1:
            raise SimulationError("the junction sweep stopped early")
        return tap[0], tap - tap[0], injected - (reached - reached[0])

    def rest(self, code):
        """At rest: MN2's id / gm (n kT/q in subthreshold) and its current, MNR's current, and PWREF less
        the tap's level."""
        self.code = code
        trigger_id = self.resolver.names("@m.xsen.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]")
        trigger_gm = self.resolver.names("@m.xsen.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]")
        replica = sorted({name for unit in range(96)
                          for name in self.resolver.names(f"@m.xsen.xbbics.xmnr{unit}.msky130_fd_pr__nfet_01v8_lvt[id]")})
        nodes = ["v(pwtap)", "v(xsen.pwref)"]
        # a transient after the reset, because the operating point leaves the latch's state undefined
        when = HIT_START - 5e-9
        self.spice._reset(self.values(), self.temp)
        save(self.spice, ["time"] + nodes + trigger_id + trigger_gm + replica)
        self.spice.command(f"tran 0.5n {when:g}")
        time_ = self.spice.vector("time")

        def level(names):
            return sum(abs(value_at(time_, self.spice.vector(name), when)) for name in names)
        current, gm = level(trigger_id), level(trigger_gm)
        offset = level(["v(xsen.pwref)"]) - level(["v(pwtap)"])
        return {"slope": current / gm, "trigger": current, "replica": level(replica), "offset": offset}

    def noise_at(self, code):
        """Input-referred noise density of the well current at the tap (A/sqrt(Hz)), without KLU."""
        self.code = code
        self.spice._reset(self.values(acp=1), self.temp)
        self.spice.command("destroy all")
        self.spice.command(f"noise v(pwtap) iacp dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}")
        return self.spice.vector("noise1.frequency"), self.spice.vector("noise1.inoise_spectrum")

    def reference_current(self):
        """Mean current of the p-well injector leg over its 50 ns pulse."""
        leg = self.resolver.names("@m.xsen.xinjector.xmp.msky130_fd_pr__pfet_01v8[id]")
        time_, wave = self.spice.transient(0.5e-9, 110e-9, self.values(trst=1.0, ip=1), self.temp, leg)
        current = wave[leg[0]] if len(leg) == 1 else sum(abs(wave[name]) for name in leg)
        return abs(charge(time_, current, 25e-9, 110e-9)) / forms.PULSE_WIDTH

    def block(self, code):
        """Return-path figures at a code: R_leg, Z_ref, C_pw, rest level and junction table."""
        self.code = code
        reference = self.spice.ac(1 / (2 * math.pi * forms.PULSE_WIDTH), self.values(acr=1), self.temp, ["v(xsen.pwref)"])
        capacitance = self.well_capacitance()
        rest, rise, lost = self.junctions()
        return {"z_ref": abs(reference["v(xsen.pwref)"]), "c_pw": capacitance, "v_rest": rest, "rise": rise, "lost": lost}

    def slid(self, trial, low, high, resolution):
        """Bisection from a bracket that moves by its own width, a few times, until its bounds hold.
        A bound that failed becomes the other end of the next bracket."""
        ratio = high / low
        for _ in range(EXPANSIONS + 1):
            if trial(low):
                low, high = low / ratio, low
            elif not trial(high):
                low, high = high, high * ratio
            else:
                return bisect(trial, low, high, steps_to_resolve(low, high, resolution))[1]
        raise BoundError(f"no bracket between {low:g} and {high:g} A")

    def bracketed(self, trial, low, high, resolution, factor):
        """Bisection whose bracket widens by factor at either end, a few times, until its bounds hold."""
        for _ in range(EXPANSIONS + 1):
            if trial(low):
                low /= factor
            elif not trial(high):
                high *= factor
            else:
                return bisect(trial, low, high, steps_to_resolve(low, high, resolution))[1]
        raise BoundError(f"no bracket between {low:g} and {high:g} A")


def report(name, value, scale=1.0):
    print(f"{name} = {value * scale:.6g}" if math.isfinite(value) else f"{name} = nan", flush=True)


def spread(values):
    values = np.asarray(values, float)
    if values.size < 2 or np.ptp(values) == 0:
        raise SimulationError("the mismatch samples do not vary")
    return float(np.std(values, ddof=1))


def parameters(bench, code, nominal, trips, noise):
    """Model parameters from the block simulations at the bench's present conditions; nominal is the
    ramp's (level, rise, MN2's current, MPH's current, pull on OUTA)."""
    legs = bench.legs([0] + [1 << bit for bit in range(4)])
    block = bench.block(code)
    rest = bench.rest(code)
    level, rise, trip_current, hold, pull = nominal
    values = {
        "temperature": bench.temp,
        "r_leg_all_on": legs[0],
        **{f"r_leg_step{bit}": legs[bit + 1] - legs[0] for bit in range(4)},
        "z_ref": block["z_ref"],
        "c_pw": block["c_pw"],
        "v_rest": block["v_rest"],
        "reference_offset": rest["offset"],
        "replica_current": rest["replica"],
        "trip_current": trip_current,
        "hold_current": hold,
        "v_trip_spread": spread(trips),
        "noise_current": noise,
        "slope_voltage": rest["slope"],
        "latch_charge": (pull - hold) * LATCH_WIDTH,
        "junction_rise": block["rise"],
        "junction_current": block["lost"],
    }
    return (Parameters(values) if noise is not None else values), rest["trigger"]


def main():
    started = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spice = Spice()

    # slow-ramp trips, nominal and over the samples, at the corner and at test conditions
    sensor = Sensor(spice, header, netlist, folder)
    conditions = [(vdd, temp), (TEST_VDD, TEST_TEMP)]
    nominal = sensor.run(conditions)
    samples = [sensor.run(conditions, seed) for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)]
    print("ramp trip margins at the corner (mV): " + " ".join(f"{sample[0][1] * 1e3:.1f}" for sample in samples))

    # block simulations at test conditions, code 15
    spice.load(slice_deck(header, netlist))
    bench = Slice(spice, Resolver(Path(netlist).read_text(), {"xsen": "gw_sensor"}), TEST_VDD, TEST_TEMP)
    test, _ = parameters(bench, 15, nominal[1], [sample[1][0] for sample in samples], None)
    reference = bench.reference_current()

    # trim search at test conditions
    held = bench.search()
    code = 15 if held is None else held

    # block simulations and noise at the corner
    bench.conditions(vdd, temp)
    frequency, density = bench.noise_at(code)
    noise = forms.noise_current(frequency, density)
    test["noise_current"] = noise
    found, trigger_rest = parameters(bench, code, nominal[0], [sample[0][0] for sample in samples], noise)
    found.write(folder / "model_parameters.txt")
    Parameters(test).write(folder / "model_parameters_test.txt")

    # the model at the held code and against code
    model = ErrorModel(found)
    threshold = model.threshold(code)
    sigma = model.spread(code)
    worst = forms.worst_threshold(model.threshold(code, model.trip_margin + sample[0][0] - nominal[0][0])
                                  for sample in samples)
    with open(folder / "model_thresholds.csv", "w") as table:
        table.write("code,threshold_ua\n")
        for each in range(16):
            table.write(f"{each},{model.threshold(each) * 1e6:.4f}\n")
    share = ErrorModel(Parameters(test)).no_code_share(reference)

    # one transistor threshold at the same corner and code
    bench.code = code
    transistors = bench.slid(bench.detects, threshold / BRACKET, threshold * BRACKET, RESOLUTION)

    # the read upset threshold, bisected only while p_miss needs it
    def upsets(amplitude):
        return bench.hit("pwell", amplitude, read=True)[1]
    floor = 2 * transistors
    upset, bound = math.nan, math.nan
    if not upsets(floor) and model.miss_probability(code, floor) < MISS_FLOOR:
        bound = floor
        miss = model.miss_probability(code, floor)
    else:
        upset = bench.bracketed(upsets, floor, 16 * transistors, UPSET_RESOLUTION, 2.0)
        miss = model.miss_probability(code, upset)

    report("threshold_error_pct", forms.error_pct(threshold, transistors))
    report("p_miss", miss)
    report("no_code_share_pwell", share)
    report("code", held if held is not None else math.nan)
    report("model_threshold_ua", threshold, 1e6)
    report("model_threshold_static_ua", model.threshold(code, form="static"), 1e6)
    report("model_threshold_plain_ua", model.threshold(code, form="plain"), 1e6)
    report("transistor_threshold_ua", transistors, 1e6)
    report("upset_read_ua", upset, 1e6)
    report("upset_read_above_ua", bound, 1e6)
    report("threshold_sigma_ua", sigma, 1e6)
    report("threshold_worst_sample_ua", worst, 1e6)
    report("trip_margin_mv", model.trip_margin, 1e3)
    report("trip_margin_ramp_mv", nominal[0][1], 1e3)
    report("trip_spread_mv", found["v_trip_spread"], 1e3)
    report("noise_current_na", noise, 1e9)
    report("r_leg_kohm", model.resistance(code) - found["z_ref"], 1e-3)
    report("z_ref_kohm", found["z_ref"], 1e-3)
    report("c_pw_pf", found["c_pw"], 1e12)
    report("v_rest_mv", found["v_rest"], 1e3)
    report("reference_offset_mv", found["reference_offset"], 1e3)
    report("replica_current_na", found["replica_current"], 1e9)
    report("trigger_rest_na", trigger_rest, 1e9)
    report("trip_current_ua", found["trip_current"], 1e6)
    report("hold_current_ua", model.hold_current, 1e6)
    report("slope_mv", found["slope_voltage"], 1e3)
    report("latch_charge_fc", found["latch_charge"], 1e15)
    report("junction_loss_at_trip_ua", model.junctions(model.trip_margin), 1e6)
    report("reference_test_ua", reference, 1e6)
    report("threshold_code15_test_ua", ErrorModel(Parameters(test)).threshold(15), 1e6)
    for every_code in range(16):
        report(f"model_threshold_code{every_code}_ua", model.threshold(every_code), 1e6)
    report("bench_seconds", time.monotonic() - started)
    print(f"peak resident memory = {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.1f} MB")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ProbeError, BoundError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
