* gw_sensor alarm through a VDD dip to 1.0 V and to 1.2 V, and the blind window after it
.include netlist/gw_sensor.sp
.include netlist/gw_array_load.sp

* timeline
.param vdip=1.0 dhit=1u
.param tset=1u tdip=3u ramp=1u flat=1u
.param tback={tdip+2*ramp+flat}
.param tread={tback+0.3u} trst={tback+0.4u} thit={tback+dhit} tstop={thit+1u}
.csparam vfull={vdd}
.csparam tdipv={tdip}
.csparam treadv={tread}
.csparam trstv={trst}
.csparam thitv={thit}
.csparam tstopv={tstop}

VDD vdd 0 pwl(0 {vdd} {tdip} {vdd} {tdip+ramp} {vdip} {tdip+ramp+flat} {vdip} {tback} {vdd})
VSS vss 0 0

* inputs, trim code 15
RT0 t0 vdd 1k
RT1 t1 vdd 1k
RT2 t2 vdd 1k
RT3 t3 vdd 1k
RAI ain vss 1k
RIP injp vss 1k
RIN injn vss 1k
VRST rsts 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.2u {vdd} 0.2001u 0 {trst} 0 {trst+100p} {vdd} {trst+100n} {vdd} {trst+100.1n} 0)
RRST rsts rst 1k

* hits into the p-well tap, 50 ns at half height with 1 ns edges, before the dip and at dhit after it
* 35 uA is about the p-well's read upset threshold in the hit bench at tt; the injector's reference pulse is
* not used, because at fs_hot it stays under the p-well's detection threshold even at code 15
.param ahit=35u
IHIT vss pwtap pwl(0 0 {tset} 0 {tset+1n} {ahit} {tset+50n} {ahit} {tset+51n} 0 {thit} 0 {thit+1n} {ahit} {thit+50n} {ahit} {thit+51n} 0)

X1 nwtap pwtap t0 t1 t2 t3 rst injp injn ain flag alarm vdd vss gw_sensor

* output loads
XLF flag vss vss vdd vdd flag_load sky130_fd_sc_hd__inv_1
XLA alarm vss vss vdd vdd alarm_load sky130_fd_sc_hd__inv_1

* well loads: the array's junctions and its well junctions, from the drawn cell
XARRAY vdd vss nwtap pwtap gw_array_load

.control
save v(flag) v(alarm) v(vdd)

* Every trial is a whole run with a single hit after the dip, because a hit during the power-up hold
* charges PWREF and would shorten the settling that follows. The run starts from the operating
* point at full VDD, where the latch is undefined, so a reset pulse at 0.1 us defines it first.
* The hit counts when FLAG is still high at the end of the run, 1 us after it: during the hold a
* large hit pulls FLAG up for its own length at -40 C without setting the latch.
foreach level 1.0 1.2
  if $level lt 1.1
    set tag = "1v0"
  else
    set tag = "1v2"
  end

  * far end of the span in us, then the near end, then bisection
  set near = 1
  set far = 60
  set trial = 0
  set broken = 0
  set window = -1
  set searching = 1
  while $searching
    if $trial eq 0
      set delay = $far
    else
      if $trial eq 1
        set delay = $near
      else
        let middle = ($near + $far) / 2
        set delay = $&middle
      end
    end
    let seconds = $delay * 1e-6
    alterparam vdip=$level
    alterparam dhit=$&seconds
    reset
    tran 10n $&tstopv 0 50n
    let half = vfull / 2

    * flag latched 1 us after the hit, and quiet from the reset to the hit
    let last = length(time) - 1
    let late = abs(time[last] - tstopv) lt 1n
    let hit = v(flag)[last]
    let before = (time ge trstv + 0.2u) and (time le thitv - 10n)
    let quiet = vecmax(v(flag) * before)
    let count = mean(before) * length(before)
    if (count lt 1) or (late eq 0)
      set broken = 1
    end
    let flagged = (hit gt half) and (quiet lt half) and (count ge 1) and late

    if $trial eq 0
      let stood_before = vecmax(v(alarm) * (time ge tdipv - 0.2u) * (time le tdipv - 0.1u)) gt half
      let stood_after = vecmax(v(alarm) * (time ge treadv - 0.1u) * (time le treadv)) gt half
      set alarm_before = $&stood_before
      set alarm_after = $&stood_after
      set seen = $&flagged
      if flagged eq 0
        set searching = 0
      end
    else
      if $trial eq 1
        if flagged
          set window = $near
          set searching = 0
        end
      else
        if flagged
          set far = $delay
        else
          set near = $delay
        end
      end
      let span = $far - $near
      if span le 0.25
        set window = $far
        set searching = 0
      end
    end
    let next = $trial + 1
    set trial = $&next
    destroy all
  end

  echo alarm_before_dip_$tag = $alarm_before
  echo alarm_after_dip_$tag = $alarm_after
  if $broken
    echo hit_flagged_after_dip_$tag = 0
    echo note: a run of the $tag search ended early or had no sample before its hit
  else
    echo hit_flagged_after_dip_$tag = $seen
  end
  if $window ge 0
    echo blind_window_us_$tag = $window
  else
    echo note: no hit up to $far us after the $tag dip was flagged
  end
  echo trials in the $tag search: $trial
end
rusage all
.endc
.end
