Counter tail energy: bits 1 to 12 and the holding register, per ring cycle, tt, 27 C
* Run from the repository root, with PDK_ROOT set and a .spiceinit holding
* set num_threads=1, set ngbehavior=hsa and set ng_nomodcheck in FOLDER:
*   SPICE_USERINIT_DIR=FOLDER ngspice -b benches/etail.sp > FOLDER/etail.log
* ngspice expands $PDK_ROOT in the two lines below.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27

.param vdd=1.8
.param f_ring=400e6
.param running=1
.param edge=40p
.param first_edge=2n

* Supplies
Vcount vdd_count 0 {vdd}
Vdriver vdd_driver 0 {vdd}
Vreset reset_b 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vload load 0 0

* Bit 0 stand-in, on its own supply
* The source toggles once per ring period; bit0 is high after odd ring edges.
Vbit0 bit0_source 0 pulse(0 {vdd * running} {first_edge} {edge} {edge} {1 / f_ring - edge} {2 / f_ring})
Xbit0_buffer bit0_source 0 0 vdd_driver vdd_driver bit0_n sky130_fd_sc_hd__inv_2
Xbit0_phase bit0_n 0 0 vdd_driver vdd_driver bit0 sky130_fd_sc_hd__inv_1

* Ripple counter, bits 1 to 12
* Each bit toggles when the bit below it falls.
Xbit1 bit0_n q1_n reset_b 0 0 vdd_count vdd_count q1 q1_n sky130_fd_sc_hd__dfrbp_1
Xbit2 q1_n q2_n reset_b 0 0 vdd_count vdd_count q2 q2_n sky130_fd_sc_hd__dfrbp_1
Xbit3 q2_n q3_n reset_b 0 0 vdd_count vdd_count q3 q3_n sky130_fd_sc_hd__dfrbp_1
Xbit4 q3_n q4_n reset_b 0 0 vdd_count vdd_count q4 q4_n sky130_fd_sc_hd__dfrbp_1
Xbit5 q4_n q5_n reset_b 0 0 vdd_count vdd_count q5 q5_n sky130_fd_sc_hd__dfrbp_1
Xbit6 q5_n q6_n reset_b 0 0 vdd_count vdd_count q6 q6_n sky130_fd_sc_hd__dfrbp_1
Xbit7 q6_n q7_n reset_b 0 0 vdd_count vdd_count q7 q7_n sky130_fd_sc_hd__dfrbp_1
Xbit8 q7_n q8_n reset_b 0 0 vdd_count vdd_count q8 q8_n sky130_fd_sc_hd__dfrbp_1
Xbit9 q8_n q9_n reset_b 0 0 vdd_count vdd_count q9 q9_n sky130_fd_sc_hd__dfrbp_1
Xbit10 q9_n q10_n reset_b 0 0 vdd_count vdd_count q10 q10_n sky130_fd_sc_hd__dfrbp_1
Xbit11 q10_n q11_n reset_b 0 0 vdd_count vdd_count q11 q11_n sky130_fd_sc_hd__dfrbp_1
Xbit12 q11_n q12_n reset_b 0 0 vdd_count vdd_count q12 q12_n sky130_fd_sc_hd__dfrbp_1

* Holding register
* LOAD stays low, so every master latch follows its bit. One LOAD per
* conversion of thousands of ring cycles costs nothing per ring cycle.
Xhold0 load bit0 0 0 vdd_count vdd_count hold0 sky130_fd_sc_hd__dfxtp_1
Xhold1 load q1 0 0 vdd_count vdd_count hold1 sky130_fd_sc_hd__dfxtp_1
Xhold2 load q2 0 0 vdd_count vdd_count hold2 sky130_fd_sc_hd__dfxtp_1
Xhold3 load q3 0 0 vdd_count vdd_count hold3 sky130_fd_sc_hd__dfxtp_1
Xhold4 load q4 0 0 vdd_count vdd_count hold4 sky130_fd_sc_hd__dfxtp_1
Xhold5 load q5 0 0 vdd_count vdd_count hold5 sky130_fd_sc_hd__dfxtp_1
Xhold6 load q6 0 0 vdd_count vdd_count hold6 sky130_fd_sc_hd__dfxtp_1
Xhold7 load q7 0 0 vdd_count vdd_count hold7 sky130_fd_sc_hd__dfxtp_1
Xhold8 load q8 0 0 vdd_count vdd_count hold8 sky130_fd_sc_hd__dfxtp_1
Xhold9 load q9 0 0 vdd_count vdd_count hold9 sky130_fd_sc_hd__dfxtp_1
Xhold10 load q10 0 0 vdd_count vdd_count hold10 sky130_fd_sc_hd__dfxtp_1
Xhold11 load q11 0 0 vdd_count vdd_count hold11 sky130_fd_sc_hd__dfxtp_1
Xhold12 load q12 0 0 vdd_count vdd_count hold12 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
* Window of 2048 ring cycles after 33
* Over any 2048 consecutive counts bits 0 to 10 make whole cycles and bit 11
* toggles once, so the average is exact but for bit 12, whose share is about
* 2^-12 of the total. Both window ends follow an odd count, where only bit 0
* moves, so no carry is cut in half. The window opens a tenth of a ring period
* before an edge, when the last ripple has settled.
let settle = 33
let cycles = 2048
let half = 1024
let f = 0
let period = 0
let t_open = 0
let t_half = 0
let t_close = 0
let t_stop = 0
let count = 0
let etail_fj_400 = 0
let etail_fj_800 = 0
let etail_half_fj_400 = 0
let etail_half_fj_800 = 0
let driver_fj_400 = 0
let driver_fj_800 = 0
let count_400 = 0
let count_800 = 0
let leak_nw = 0
save i(Vcount) i(Vdriver) v(vdd_count) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
foreach megahertz 400 800
  let f = $megahertz * 1e6
  let period = 1 / f
  alterparam f_ring = $&f
  reset
  let t_open = 2n + (settle - 0.1) * period
  let t_half = t_open + half * period
  let t_close = t_open + cycles * period
  let t_stop = t_close + 0.05 * period
  tran 50p $&t_stop
  meas tran charge integ i(Vcount) from=$&t_open to=$&t_close
  meas tran charge_half integ i(Vcount) from=$&t_open to=$&t_half
  meas tran charge_driver integ i(Vdriver) from=$&t_open to=$&t_close
  * Counter state at the window's end, bits 1 to 12, as a number of ring cycles
  let count = 0
  let bit = 1
  while bit le 12
    let count = count + 2^bit * (v(q$&bit)[length(v(q1)) - 1] gt 0.5 * v(vdd_count)[0])
    let bit = bit + 1
  end
  let etail_fj_$megahertz = -charge * v(vdd_count)[0] / cycles * 1e15
  let etail_half_fj_$megahertz = -charge_half * v(vdd_count)[0] / half * 1e15
  let driver_fj_$megahertz = -charge_driver * v(vdd_count)[0] / cycles * 1e15
  let count_$megahertz = count
end

* Leakage with the clock held low, after the reset
alterparam running = 0
reset
tran 100p 40n
save i(Vcount) v(vdd_count)
meas tran leak avg i(Vcount) from=20n to=40n
let leak_nw = -leak * v(vdd_count)[0] * 1e9

print etail_fj_400
print etail_fj_800
print etail_half_fj_400
print etail_half_fj_800
print driver_fj_400
print driver_fj_800
print count_400
print count_800
print leak_nw
.endc
.end
