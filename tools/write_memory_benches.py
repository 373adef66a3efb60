"""Writes the access and pattern decks: python3 tools/write_memory_benches.py half 0 > benches/pattern.sp."""
import sys

PERIOD = 20e-9
EDGE = 100e-12
VDD = "{vdd}"


def ns(t):
    return f"{t * 1e9:.6g}n"


def wrap(words, width=100):
    text, line = [], ""
    for word in words:
        if line and len(line) + len(word) > width:
            text.append(line)
            line = "+"
        line += " " + word
    text.append(line)
    return "\n".join(text).strip()


def pwl(points):
    """points: [(time, level)] with level 0/1 -> PWL text with 100 ps edges."""
    level = lambda bit: VDD if bit else "0"
    out = [f"0 {level(points[0][1])}"]
    last = points[0][1]
    for t, bit in points[1:]:
        if bit != last:
            out += [f"{ns(t)} {level(last)}", f"{ns(t + EDGE)} {level(bit)}"]
            last = bit
    return "PWL(" + wrap(out) + ")"


def inputs(cycles, first):
    """cycles: [(address, we, data nibble)]. Each input changes at the falling clock edge before its cycle."""
    change = [first + n * PERIOD - PERIOD / 2 for n in range(len(cycles))]
    signals = {f"A{k}": [c[0] >> k & 1 for c in cycles] for k in range(6)}
    signals["WE"] = [c[1] for c in cycles]
    signals |= {f"D{k}": [c[2] >> k & 1 for c in cycles] for k in range(4)}
    lines = []
    for name, bits in signals.items():
        points = [(0, bits[0])] + list(zip(change, bits))
        lines.append(f"V{name} {name.lower()}_src 0 {pwl(points)}")
        lines.append(f"R{name} {name.lower()}_src {name.lower()} 1k")
    return lines


def common(first, written=False):
    lines = f"""
* supply and clock
VDD vdd 0 {{vdd}}
VCLK clk_src 0 PULSE(0 {{vdd}} {ns(first - 0.05e-9)} 100p 100p 9.9n 20n)
RCLK clk_src clk 200

* sensor: trim code 15, one reset pulse, injector and alarm input idle
RT0 trim0 vdd 1k
RT1 trim1 vdd 1k
RT2 trim2 vdd 1k
RT3 trim3 vdd 1k
VRST rst_src 0 PWL(0 0 2n 0 2.1n {{vdd}} 12n {{vdd}} 12.1n 0)
RRST rst_src rst 1k
RINJP inj_p 0 1k
RINJN inj_n 0 1k
RAIN alarm_in 0 1k

XMACRO clk a0 a1 a2 a3 a4 a5 we d0 d1 d2 d3 rst trim0 trim1 trim2 trim3 inj_p inj_n alarm_in
+ q0 q1 q2 q3 flag alarm vdd 0 gw_macro

* next stage on every output
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CFLAG flag 0 10f
CALARM alarm 0 10f

* power-up state: every cell and output latch holds 0, since a symmetric latch would otherwise
* settle at its metastable point in the operating point
""".split("\n")
    if written:
        lines[-3:-1] = ["* start from the written checkerboard; the output latches hold 0, since a symmetric latch would",
                        "* otherwise settle at its metastable point in the operating point"]
    # switches tie these nodes to a rail through the operating point and open at 1 ns. A .nodeset
    # is dropped when the operating point needs gmin stepping, as it did at ff_hot, and every cell
    # then sat metastable at 0.85 V; an .ic on the same nodes held them but made each Newton
    # iteration of the operating point about sixteen times slower (CI cost, "Pattern")
    bit = lambda r, c: int(written and (r + c) % 2 == 1)
    rail = lambda r, c, node: "vdd" if bit(r, c) == (node == "q") else "0"
    lines += ["VPRESET preset 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
              ".model preset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12"]
    lines += [f"SP{r}x{c}{node} xmacro.xarray.xr{r}.xc{c}.{node} {rail(r, c, node)} preset 0 preset_switch"
              for r in range(16) for c in range(16) for node in ("q", "qb")]
    lines += [f"SPQ{k} xmacro.xctrl.ql{k} 0 preset 0 preset_switch" for k in range(4)]
    lines += [""]
    return lines


def well_nodes(well):
    """The tap and every strap-span centre of one well ("pw" or "nw"): eight strips of four
    cell spans and one replica span each."""
    return [f"xmacro.{well}tap"] + [f"xmacro.xarray.s{k}{well}{span}" for k in range(8)
                                    for span in ("a0", "a1", "a2", "a3", "r")]


def well_excursions(first, stop):
    """Control text: the largest excursion of any node of each well, and of each tap alone, from
    its value 1 ns before the first clock edge."""
    lines = ["* well excursions from their values before the first access: the tap alone, and the",
             "* largest of the tap and every strap-span centre"]
    for well, name in (("pw", "pwell"), ("nw", "nwell")):
        for k, node in enumerate(well_nodes(well)):
            lines += [f"meas tran {well}_start{k} find v({node}) at={ns(first - 1e-9)}",
                      f"meas tran {well}_high{k} max v({node}) from={ns(first)} to={ns(stop)}",
                      f"meas tran {well}_low{k} min v({node}) from={ns(first)} to={ns(stop)}",
                      f"let up = {well}_high{k} - {well}_start{k}",
                      f"let down = {well}_start{k} - {well}_low{k}",
                      f"let swing{k} = 1000 * (up * (up ge down) + down * (down gt up))"]
            if k == 0:
                lines += [f"let {name}_tap_bounce_mv = swing0", f"let {name}_bounce_mv = swing0"]
            else:
                lines.append(f"let {name}_bounce_mv = {name}_bounce_mv * ({name}_bounce_mv ge swing{k})"
                             f" + swing{k} * (swing{k} gt {name}_bounce_mv)")
    lines.append("print pwell_bounce_mv nwell_bounce_mv pwell_tap_bounce_mv nwell_tap_bounce_mv")
    return "\n".join(lines) + "\n"


def checkerboard(address):
    return (address & 1) ^ (address >> 2 & 1)


def pattern_cycles(ncycles=256):
    cycles = []
    for n in range(ncycles):
        phase, address = divmod(n % 256, 64)
        bit = checkerboard(address) ^ (phase >= 2)
        cycles.append((address, int(phase % 2 == 0), 0xF if bit else 0))
    return cycles


def pattern(ncycles=256, first=40e-9, tmax="2n", cycles=None, half=None):
    offset = 0
    if half is not None:
        cycles = pattern_cycles(256)[128 * half:128 * (half + 1)]
        offset = 128 * half
    cycles = cycles or pattern_cycles(ncycles)
    ncycles = len(cycles)
    stop = first + ncycles * PERIOD
    title = ["pattern: checkerboard and its inverse written and read over the whole array at 50 MHz",
             "pattern: checkerboard written and read over the whole array at 50 MHz",
             "pattern_inverse: inverse checkerboard written over the checkerboard and read at 50 MHz"][0 if half is None else half + 1]
    deck = [title, "* written by tools/write_memory_benches.py", ".include netlist/gw_macro.sp"] + common(first, written=half == 1) + ["* address, write enable and data"]
    deck += inputs(cycles, first)
    excursions = well_excursions(first, stop)
    deck += [f"""
* KLU factors the matrix in about half the time of the default sparse solver. The tolerances stay
* at their defaults: reltol 3e-3 fired SAE up to 0.2 ns early in some reads and read 132 bits wrong
* in a run that reads clean at the default (design notes, "A loose tolerance misread the array")
.option klu
* bypass skips a device whose terminals moved less than the tolerances since its last evaluation,
* which most of the idle array does in every iteration (CI cost, "Pattern")
.option bypass=1

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(flag) {" ".join(f"v({n})" for n in well_nodes("pw") + well_nodes("nw"))} i(vdd)
tran 1n {ns(stop)} 0 {tmax}
meas tran supply find v(vdd) at=1n

* read-back: each q at 15 ns into its read cycle against the written bit
let errors = 0
let n = 0
while n lt {ncycles}
  let phase = floor((n + {offset}) / 64) - 4 * floor((n + {offset}) / 256)
  if phase eq 1 or phase eq 3
    let address = n - 64 * floor(n / 64)
    let column = address - 2 * floor(address / 2)
    let row = floor(address / 4) - 2 * floor(address / 8)
    let expected = column + row - 2 * column * row
    if phase eq 3
      let expected = 1 - expected
    end
    let sample = {first:g} + n * {PERIOD:g} + 15e-9
    let k = 0
    while k lt 4
      let level = -1
      if k eq 0
        meas tran level find v(q0) at=$&sample
      end
      if k eq 1
        meas tran level find v(q1) at=$&sample
      end
      if k eq 2
        meas tran level find v(q2) at=$&sample
      end
      if k eq 3
        meas tran level find v(q3) at=$&sample
      end
      let got = level gt supply / 2
      if level lt -0.5
        let got = -1
      end
      if got ne expected
        let errors = errors + 1
        echo "read miss: cycle $&n address $&address bit $&k level $&level"
      end
      let k = k + 1
    end
  end
  let n = n + 1
end
print errors

* alarm after the reset
meas tran flag_max max v(flag) from=15n to={ns(stop)}
let false_flags = flag_max gt supply / 2
print false_flags

{excursions}
* mean supply current over the cycles
meas tran supply_mean avg i(vdd) from={ns(first)} to={ns(stop)}
let supply_current_ua = -1e6 * supply_mean
print supply_current_ua
rusage all
.endc
.end
"""]
    return "\n".join(deck)


def access(first=40e-9, tmax="2n"):
    cycles = [(63, 1, 0xA), (0, 1, 0x5), (0, 0, 0), (63, 0, 0), (63, 1, 0x5), (0, 1, 0xA), (0, 0, 0), (63, 0, 0)]
    stop = first + len(cycles) * PERIOD
    deck = ["access: read of the far row and column after a read of opposite data elsewhere", "* written by tools/write_memory_benches.py",
            ".include netlist/gw_macro.sp"] + common(first)
    deck += ["* writes 1010 to address 63 and 0101 to address 0, reads 0 then 63; then again with the data swapped"]
    deck += inputs(cycles, first)
    control = ["* KLU: at tt and ff_hot it gave the same figures as the sparse solver in under half the time",
               ".option klu", "", ".control",
               "save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.bl15) v(xmacro.blb15)",
               f"tran 1n {ns(stop)} 0 {tmax}",
               "meas tran supply find v(vdd) at=1n",
               "let half = supply / 2", "",
               "* clock edges of the two reads of address 63, and every q after them; a q that never",
               "* crosses keeps its preset of 1 s and fails the figure"]
    for cycle in (3, 7):
        control.append(f"meas tran clock{cycle} when v(clk)=$&half rise={cycle + 1}")
        for bit in range(4):
            control.append(f"let out{cycle}_{bit} = 1")
            control.append(f"meas tran out{cycle}_{bit} when v(q{bit})=$&half td=$&clock{cycle} cross=1")
            control.append(f"let delay{cycle}_{bit} = out{cycle}_{bit} - clock{cycle}")
    control += ["", "* slowest bit"]
    control.append("let slowest = delay3_0")
    for cycle in (3, 7):
        for bit in range(4):
            if (cycle, bit) != (3, 0):
                control.append(f"let slowest = slowest * (slowest ge delay{cycle}_{bit}) + delay{cycle}_{bit} * (delay{cycle}_{bit} gt slowest)")
    control += ["let read_access_ns = 1e9 * slowest", "print read_access_ns", "",
                "* swing of the bit line that each read of address 63 discharges on column 15",
                f"meas tran low3 min v(xmacro.blb15) from={ns(first + 3 * PERIOD)} to={ns(first + 3.5 * PERIOD)}",
                f"meas tran low7 min v(xmacro.bl15) from={ns(first + 7 * PERIOD)} to={ns(first + 7.5 * PERIOD)}",
                "let bitline_swing_v = supply - (low3 + low7) / 2", "print bitline_swing_v",
                "rusage all", ".endc", ".end"]
    deck += [""] + control
    return "\n".join(deck)


PROBES = ("v(xmacro.wl15) v(xmacro.wl0) v(xmacro.bl15) v(xmacro.blb15) v(xmacro.rbl) v(xmacro.rwl) v(xmacro.sae) "
          "v(xmacro.wlen) v(xmacro.dl3) v(xmacro.dlb3) v(xmacro.pchb) v(xmacro.wen) v(xmacro.sense3) v(xmacro.senseb3) "
          "v(xmacro.bl12) v(xmacro.blb12) v(xmacro.xarray.xr15.xc15.q) v(xmacro.xarray.xr0.xc0.q)")


def probe(cycles, first=40e-9, tmax="2n", written=False, options=""):
    stop = first + len(cycles) * PERIOD
    deck = ["probe", ".include netlist/gw_macro.sp"] + common(first, written) + ["* inputs"]
    if options:
        deck.append(f".option {options}")
    deck += inputs(cycles, first)
    deck += [".control", f"save v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.pwtap) v(xmacro.nwtap) {PROBES}",
             f"tran 1n {ns(stop)} 0 {tmax}",
             f"wrdata probe.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.pwtap) v(xmacro.nwtap) {PROBES}",
             "rusage all", ".endc", ".end"]
    return "\n".join(deck)


if __name__ == "__main__":
    kind = sys.argv[1]
    if kind == "half":
        print(pattern(half=int(sys.argv[2])))
    elif kind == "pattern":
        print(pattern(int(sys.argv[2]) if len(sys.argv) > 2 else 256))
    elif kind == "access":
        print(access())
    elif kind == "cost":
        cycles = [(a, 1, 0xF * checkerboard(a)) for a in range(5)] + [(a, 0, 0) for a in range(5)]
        print(pattern(cycles=cycles))
    elif kind == "probe":
        print(probe(eval(sys.argv[2]), first=float(sys.argv[3]) if len(sys.argv) > 3 else 40e-9))
