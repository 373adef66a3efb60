"""Hit bench: trim search at test conditions, then upset and detection thresholds at the corner."""

import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from hitlib import BoundError, bisect_within, charge, crossing, least_code, steps_to_resolve, trim_bits, value_at, window_max  # noqa: E402
from ngshared import SimulationError, Spice  # noqa: E402
from probes import ProbeError, Resolver  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEST_TEMP, TEST_VDD = 27.0, 1.8
HIT_START, HIT_WIDTH = 30e-9, 50e-9
# the short hit of the project's 20 ns row, at half height as the 50 ns one. Its threshold lies
# between the 50 ns one, which the shorter pulse cannot reach with less charge, so that bound is
# not tried, and 2.5 times it (the same charge); 15 % resolution, reported on the flagging side,
# since the row sits well inside its limit
SHORT_WIDTH, SHORT_REACH, SHORT_RESOLUTION = 20e-9, 2.5, 1.15
# the cell has settled and the well has decayed below the trigger 50 ns after the pulse
SETTLED = 130e-9
STEPS = 6
# the thresholds behind the rows are resolved to 3 %; the untrimmed code 8 is printed at STEPS
RESOLUTION = 1.03

# slow ramp into the p-well tap at the sensor bench's 0.89 uA/us, for the trip margin on the slice
RAMP_START, RAMP_STOP, RAMP_TOP, RAMP_STEP = 1e-6, 28e-6, 24e-6, 20e-9

# the search step follows gw_trimctl's counts at its 40 MHz test clock: the flag is sampled WAIT
# cycles after a pulse ends, and the next pulse starts after RESET and SETTLE cycles more (at 40 ns
# after the pulse and 8 ns after a 5 ns reset, as first written here, the well at ff had not decayed
# below the trip of the wider mn2 and the latch set again, which the control's 400 ns avoid)
TEST_CLOCK, WAIT_CYCLES, RESET_CYCLES, SETTLE_CYCLES = 25e-9, 4, 4, 8
SEARCH_P_SAMPLE = HIT_START + HIT_WIDTH + WAIT_CYCLES * TEST_CLOCK
SEARCH_N_START = SEARCH_P_SAMPLE + (RESET_CYCLES + SETTLE_CYCLES) * TEST_CLOCK
SEARCH_N_SAMPLE = SEARCH_N_START + HIT_WIDTH + WAIT_CYCLES * TEST_CLOCK

# brackets of the bisections (A)
UPSET_RANGE = {"pwell": (5e-6, 320e-6), "nwell": (20e-6, 1.28e-3)}
DETECT_LOW = 0.5e-6

CELLS = [(row, 1) for row in range(16) if row != 8] + [(8, column) for column in range(16)]


def deck(header, netlist):
    lines = [
        "* grey-well hit bench",
        "* KLU: at tt and ff_hot every printed figure was the same as under the sparse solver, in 16% less time",
        ".option klu",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/netlist/gw_slice.sp",
        f".include {ROOT}/netlist/gw_sensor.sp",
        ".param ap=0 an=0 hw=49n rd=0 ip=0 in=0 tn=140n tb0=0 tb1=0 tb2=0 tb3=1 trst=10n trst2=2 acp=0 acr=0 ar=0 lp=0 rdper=20n",
        "VDD vdd 0 {vdd}",
        "",
        "* array side: bit lines held at VDD through the precharge devices' resistance, word lines low",
    ]
    lines += [f"RBL{c} bl{c} vdd 2k\nRBLB{c} blb{c} vdd 2k" for c in range(16)]
    lines += ["RRBL rbl vdd 2k"]
    lines += [f"RWL{r} wl{r} 0 200" for r in range(16) if r != 8]
    lines += [
        "RRWL rwl 0 200",
        "VWL8 wl8d 0 PULSE(0 {rd*vdd} 5n 100p 100p 1.8n {rdper})",
        "RWL8 wl8d wl8 200",
        "XS " + " ".join(f"bl{c}" for c in range(16)),
        "+ " + " ".join(f"blb{c}" for c in range(16)),
        "+ " + " ".join(f"wl{r}" for r in range(16)) + " rwl rbl vdd 0 nwtap pwtap gw_slice",
        "",
        "* sensor side: trim and test inputs through 1 kohm, outputs loaded by their next stage",
    ]
    lines += [f"VT{bit} trim{bit}d 0 {{tb{bit}*vdd}}\nRT{bit} trim{bit}d trim{bit} 1k" for bit in range(4)]
    lines += [
        "VRST rstd 0 PWL(0 0 {trst} 0 {trst+100p} {vdd} {trst+5n} {vdd} {trst+5.1n} 0 {trst2} 0 {trst2+100p} {vdd} {trst2+5n} {vdd} {trst2+5.1n} 0)",
        "RRST rstd rst 1k",
        "VIP injpd 0 PULSE(0 {ip*vdd} 30n 100p 100p 50n 1)",
        "RIP injpd injp 1k",
        "VIN injnd 0 PULSE(0 {in*vdd} {tn} 100p 100p 50n 1)",
        "RIN injnd injn 1k",
        "RAIN alarmin 0 1k",
        "XSEN nwtap pwtap trim0 trim1 trim2 trim3 rst injp injn alarmin flag alarm vdd 0 gw_sensor",
        "CFLAG flag 0 10f",
        "",
        "* small-signal probes of the p-well tap and of pwref, and the slow ramp into the tap",
        "IACP 0 pwtap DC 0 AC {acp}",
        "IACR 0 xsen.pwref DC 0 AC {acr}",
        f"IRAMP 0 pwtap PWL(0 0 {RAMP_START:g} 0 {RAMP_STOP:g} {{ar}})",
        "CALARM alarm 0 10f",
        "",
        "* photocurrent: hw + 1 ns at half height with 1 ns edges, from the '1' node into the p-well or from the n-well into the '0' node",
        "IHP xs.xr8.xc1.q xs.s4pwa0 PULSE(0 {ap} 30n 1n 1n {hw} 1)",
        "IHN xs.s4nwa0 xs.xr8.xc1.qb PULSE(0 {an} 30n 1n 1n {hw} 1)",
        "",
        "* every real bitcell starts from a stored value, because the operating point of a cell is metastable;",
        "* switches hold its nodes through the operating point and open at 1 ns, since an .ic on them made",
        "* each Newton iteration of the operating point many times slower",
        "VPRESET preset 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
        ".model preset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12",
        "",
        "* the hit trials start the latch out of alarm with OUTB held low in the same way, instead of a reset",
        "* pulse whose edges still move OUTA and HOLDR at the pulse; OUTA is left free, because holding it at",
        "* VDD moved HOLDP by 0.25 mV for about 100 ns after the release",
        "VLATCH latchpreset 0 PWL(0 {lp*vdd} 1n {lp*vdd} 1.1n 0)",
        "SLB xsen.xbbics.outb 0 latchpreset 0 preset_switch",
    ]
    for row, column in CELLS:
        one = (row, column) == (8, 1) or (row + column) % 2
        for node, high in (("q", one), ("qb", not one)):
            lines.append(f"SP{row}x{column}{node} xs.xr{row}.xc{column}.{node} {'vdd' if high else '0'} preset 0 preset_switch")
    return "\n".join(lines)


class Bench:
    def __init__(self, spice, resolver, vdd, temp):
        self.spice, self.resolver, self.vdd, self.temp = spice, resolver, vdd, temp
        self.code = 8
        self.cache = {}

    def conditions(self, vdd, temp):
        self.vdd, self.temp = vdd, temp

    def values(self, **params):
        values = {"vdd": self.vdd, "ap": 0, "an": 0, "hw": HIT_WIDTH - 1e-9, "rd": 0, "ip": 0, "in": 0, "tn": 140e-9, "trst": 10e-9, "trst2": 2.0, "acp": 0, "acr": 0,
                  "ar": 0, "lp": 0, "rdper": 20e-9}
        values |= dict(zip(("tb0", "tb1", "tb2", "tb3"), trim_bits(self.code)))
        return values | params

    def run(self, stop, **params):
        values = self.values(**params)
        saves = ["v(flag)", "v(xs.xr8.xc1.q)"] + [f"@r.xs.rpt{k}[i]" for k in range(5)] + [f"@r.xs.rnt{k}[i]" for k in range(5)]
        return self.spice.transient(0.5e-9, stop, values, self.temp, saves)

    def hit(self, well, amplitude, read=False, width=HIT_WIDTH):
        """One pulse on the idle sensor, its latch started out of alarm: (flagged, upset, time, vectors)."""
        key = (well, amplitude, read, width, self.code, self.vdd, self.temp)
        if key not in self.cache:
            time, wave = self.run(SETTLED + 10e-9, **{"ap" if well == "pwell" else "an": amplitude, "rd": int(read), "trst": 2.0, "lp": 1,
                                                    "hw": width - 1e-9,
                                                    # an idle trial's word-line source would still break the run every 20 ns
                                                    "rdper": 20e-9 if read else 1.0})
            flagged = window_max(time, wave["v(flag)"], HIT_START, SETTLED) > self.vdd / 2
            upset = value_at(time, wave["v(xs.xr8.xc1.q)"], SETTLED) < self.vdd / 2
            quiet = window_max(time, wave["v(flag)"], 20e-9, HIT_START) < self.vdd / 2
            self.cache[key] = (flagged and quiet, upset, time, wave)
            print(f"trial {well}{' read' if read else ''}{'' if width == HIT_WIDTH else f' {width * 1e9:g} ns'} code {self.code} "
                  f"{amplitude * 1e6:.4g} ua: flag {int(flagged)} upset {int(upset)}", flush=True)
        return self.cache[key]

    def search(self):
        """The least code whose reference pulses both set FLAG, each after a reset and a check that
        FLAG is low. A code above a flagging one flags too (fewer legs, the same reference), so
        the codes are bisected instead of walked from 0 as the test control does."""
        def flags_both(code):
            flagged_p, flagged_n, quiet = self.search_step(code)
            print(f"search code {code}: pwell {int(flagged_p)} nwell {int(flagged_n)} quiet {int(quiet)}", flush=True)
            return quiet and flagged_p and flagged_n

        return least_code(flags_both)

    def search_step(self, code):
        """One code of the test control's search: (p-pulse flagged, n-pulse flagged, FLAG low before
        each pulse), with the control's reset between the two pulses."""
        self.code = code
        time, wave = self.run(SEARCH_N_SAMPLE + 10e-9, ip=1, trst2=SEARCH_P_SAMPLE, tn=SEARCH_N_START, rdper=1.0, **{"in": 1})
        flag = wave["v(flag)"]
        quiet = max(window_max(time, flag, 20e-9, HIT_START - 1e-9),
                    window_max(time, flag, SEARCH_P_SAMPLE + 8e-9, SEARCH_N_START - 1e-9)) < self.vdd / 2
        flagged_p = window_max(time, flag, HIT_START, SEARCH_P_SAMPLE) > self.vdd / 2
        flagged_n = window_max(time, flag, SEARCH_N_START, SEARCH_N_SAMPLE) > self.vdd / 2
        return flagged_p, flagged_n, quiet

    def threshold(self, well, kind, low, high, read=False, steps=None, guess=None, width=HIT_WIDTH, resolution=RESOLUTION,
                  quiet_low=False):
        """Least amplitude that flags (kind "flag") or upsets the cell, by bisection in [low, high],
        or first inside the narrower guess when one is given."""
        index = 0 if kind == "flag" else 1
        steps_for = (lambda lower, upper: steps) if steps else (lambda lower, upper: steps_to_resolve(lower, upper, resolution))
        try:
            return bisect_within(lambda amplitude: self.hit(well, amplitude, read, width)[index], guess or (low, high), (low, high), steps_for,
                                 quiet_low and guess is not None)[1]
        except BoundError as error:
            print(f"note: {kind} threshold, {well}{' read' if read else ''}: {error}")
            return math.nan

    def trip_margin(self):
        """Rise of the p-well tap above its rest level when FLAG passes VDD/2, on the slow ramp."""
        # the idle word line's source still breaks the run every 20 ns unless its period is taken out
        time, wave = self.spice.transient(RAMP_STEP, RAMP_STOP, self.values(ar=RAMP_TOP, lp=1, trst=2.0, rdper=1.0), self.temp,
                                          ["v(flag)", "v(pwtap)"])
        if window_max(time, wave["v(flag)"], 0.1e-6, RAMP_START) > self.vdd / 2:
            print("note: trip margin on the slice: FLAG was high before the ramp")
            return math.nan
        trip = crossing(time, wave["v(flag)"], self.vdd / 2, RAMP_START)
        if not math.isfinite(trip):
            print(f"note: trip margin on the slice: no flag up to {RAMP_TOP * 1e6:g} uA")
            return math.nan
        rest = value_at(time, wave["v(pwtap)"], RAMP_START - 0.1e-6)
        return value_at(time, wave["v(pwtap)"], trip) - rest

    def reference(self, well):
        """Mean current of the injector leg over its 50 ns pulse.

        The leg's own switch current is integrated, because the supply also carries the latch's
        hold currents once the pulse has set the alarm (at ff_hot they doubled the old figure).
        """
        window = (25e-9, 350e-9)
        leg = self.resolver.names("@m.xsen.xinjector.xmp.msky130_fd_pr__pfet_01v8[id]" if well == "pwell"
                                  else "@m.xsen.xinjector.xmn.msky130_fd_pr__nfet_01v8[id]")
        time, wave = self.spice.transient(0.5e-9, 350e-9, self.values(trst=1.0, **({"ip": 1} if well == "pwell" else {"in": 1})),
                                          self.temp, leg)
        current = wave[leg[0]] if len(leg) == 1 else sum(abs(wave[name]) for name in leg)
        return abs(charge(time, current, *window)) / HIT_WIDTH

    def well_capacitance(self):
        """Small-signal capacitance at the p-well tap.

        At 1 MHz the leg's path through pwref's capacitor reads as capacitance too (3.1 pF at code 0
        against 1.1 pF at 30 MHz, tt); at 100 MHz the well's own resistance starts to hide the far cells.
        """
        frequency = 30e6
        node = self.spice.ac(frequency, self.values(acp=1), self.temp, ["v(pwtap)"])
        return (1 / node["v(pwtap)"]).imag / (2 * math.pi * frequency)

    def leg_and_reference(self):
        """R_leg at 1 kHz, and the magnitude of pwref's impedance at 1 / (2 pi 50 ns)."""
        nodes = self.spice.ac(1e3, self.values(acp=1), self.temp, ["v(pwtap)", "v(xsen.pwref)"])
        leg = (nodes["v(pwtap)"] - nodes["v(xsen.pwref)"]).real
        reference = self.spice.ac(1 / (2 * math.pi * HIT_WIDTH), self.values(acr=1), self.temp, ["v(xsen.pwref)"])
        return leg, abs(reference["v(xsen.pwref)"])

    def tap_share(self, well, amplitude):
        flagged, upset, time, wave = self.hit(well, amplitude)
        sign, name = (1, "rpt") if well == "pwell" else (-1, "rnt")
        tap = sum(charge(time, sign * wave[f"@r.xs.{name}{k}[i]"], 25e-9, SETTLED + 10e-9) for k in range(5))
        return tap / (amplitude * HIT_WIDTH)


def report(name, value, scale=1.0):
    print(f"{name} = {value * scale:.6g}" if math.isfinite(value) else f"{name} = nan")


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spice = Spice()
    spice.load(deck(header, netlist))
    bench = Bench(spice, Resolver(Path(netlist).read_text(), {"xsen": "gw_sensor"}), TEST_VDD, TEST_TEMP)

    # trim search at test conditions
    held = bench.search()
    report("code", held if held is not None else math.nan)

    # thresholds at the corner
    bench.conditions(vdd, temp)
    figures = {}
    for code in (0, 15):
        bench.code = code
        figures[f"c_pw_code{code}_pf"] = bench.well_capacitance() * 1e12
    bench.code = 15
    figures["pwell_trip_slice_mv"] = bench.trip_margin() * 1e3
    if held is not None:
        bench.code = held
        leg, reference = bench.leg_and_reference()
        figures["r_leg_kohm"], figures["z_ref_kohm"] = leg * 1e-3, reference * 1e-3
        figures["c_pw_held_pf"] = bench.well_capacitance() * 1e12
    for well in ("pwell", "nwell"):
        low, high = UPSET_RANGE[well]
        idle = bench.threshold(well, "upset", low, high)
        # a read is the weaker state, so its threshold is bracketed below the idle one
        read = bench.threshold(well, "upset", low, high, read=True, guess=(idle / 4, idle * 1.1) if math.isfinite(idle) else None)
        # min() would pass over a nan from a failed bound check when it comes second
        upset = min(idle, read) if math.isfinite(idle) and math.isfinite(read) else math.nan
        figures[f"upset_{well}_idle_ua"], figures[f"upset_{well}_read_ua"] = idle * 1e6, read * 1e6
        bench.code = 8
        figures[f"detect_{well}_code8_ua"] = bench.threshold(well, "flag", DETECT_LOW, 2 * high, steps=STEPS) * 1e6
        if held is None or not math.isfinite(upset):
            figures |= {f"ratio_{well}": math.nan, f"flag_delay_{well}_ns": math.nan, f"ref_over_upset_{well}": math.nan}
            continue
        bench.code = held
        detect = bench.threshold(well, "flag", DETECT_LOW, 2 * upset, guess=(upset / 16, upset))
        figures[f"detect_{well}_ua"] = detect * 1e6
        figures[f"ratio_{well}"] = detect / upset
        if well == "pwell":
            figures["slew_pwell_ua_per_pf"] = (upset - detect) / (figures["c_pw_held_pf"] * 1e-12) * 1e-6

        short = bench.threshold(well, "flag", DETECT_LOW, 2 * upset, guess=(detect, SHORT_REACH * detect) if math.isfinite(detect) else None,
                                width=SHORT_WIDTH, resolution=SHORT_RESOLUTION, quiet_low=True)
        figures[f"detect_{well}_20ns_ua"] = short * 1e6
        figures[f"ratio_{well}_20ns"] = short / upset
        flagged, upset_seen, time, wave = bench.hit(well, upset)
        figures[f"flag_delay_{well}_ns"] = (crossing(time, wave["v(flag)"], vdd / 2, HIT_START) - HIT_START) * 1e9
        reference = bench.reference(well)
        figures[f"ref_{well}_ua"] = reference * 1e6
        figures[f"ref_over_upset_{well}"] = reference / upset
        if math.isfinite(detect):
            figures[f"tap_share_{well}"] = bench.tap_share(well, detect)
    for name, value in figures.items():
        report(name, value)
    print(f"peak resident memory = {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.1f} MB")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ProbeError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
