Register set-up: the least lead of a D edge of bit 12 over LOAD that the register still captures
* Bit 12 is the last bit that the full carry reaches. A first LOAD stores
* the old level, D moves to the new level, and LOAD rises again. The lead
* is taken between the mid-supply crossings of D and LOAD, and an edge is
* captured when count12 holds the new level 1 ns after LOAD, when the
* counter and sensor benches read the register.

.param vdd=1.8
.param rising=1
.param lead=1n
.param edge=40p
* The counter's bits move in about 150 ps from 20 to 80 % at ss and 100 C,
* which a linear ramp of 250 ps matches
.param d_edge=250p
.param t_first=1n
.param t_load=6n
.param d_start={t_load + edge / 2 - lead - d_edge / 2}
.param old={vdd * (1 - rising)}
.param new={vdd * rising}

Vdd vdd 0 {vdd}
Vload load 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_first + 2n} {vdd}
+ {t_first + 2n + edge} 0 {t_load} 0 {t_load + edge} {vdd})
Vd d12 0 pwl(0 {old} {d_start} {old} {d_start + d_edge} {new})

Xregister load 0 0 0 0 0 0 0 0 0 0 0 0 d12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ vdd 0 hold_register

.control
* Search state lives in the const plot, since each tran opens a new plot
let leads = vector(2)
let lo = 0
let hi = 0
let mid = 0
let probe = 0
let captured = 0
let bracketed = 1
let read = 0
let setup_rise_ns = 0
let setup_fall_ns = 0
let setup_ns = 0
let slot = 0
save v(load) v(count12)
foreach direction 1 0
  alterparam rising = $direction

  * Bracket: a lead of 2 ns must be captured and a lag of 0.5 ns must not
  let lo = -0.5n
  let hi = 2n
  foreach ends 0 1
    let probe = lo + $ends * (hi - lo)
    alterparam lead = $&probe
    reset
    tran 5p 8n
    meas tran t_rise when v(load)=0.9 rise=2
    let read = t_rise + 1n
    meas tran level find v(count12) at=$&read
    let captured = (level gt 0.9) eq $direction
    if captured ne $ends
      let bracketed = 0
    end
  end

  * Bisection to 5 ps, keeping the least captured lead in hi
  while hi - lo gt 5p
    let mid = (lo + hi) / 2
    alterparam lead = $&mid
    reset
    tran 5p 8n
    meas tran t_rise when v(load)=0.9 rise=2
    let read = t_rise + 1n
    meas tran level find v(count12) at=$&read
    let captured = (level gt 0.9) eq $direction
    if captured
      let hi = mid
    else
      let lo = mid
    end
  end
  let leads[slot] = hi * 1e9
  let slot = slot + 1
end

let setup_rise_ns = leads[0]
let setup_fall_ns = leads[1]
let setup_ns = setup_rise_ns
if setup_fall_ns gt setup_ns
  let setup_ns = setup_fall_ns
end
* An edge that the register never takes, or always takes, has no set-up,
* so the figures are left out and the run fails for want of them
if bracketed
  print setup_rise_ns
  print setup_fall_ns
  print setup_ns
else
  echo "setup: a bracket end was not captured as expected; no figures"
end
.endc
.end
