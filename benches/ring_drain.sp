Ring drain: the last ring_out edge after EN falls, over eight phases of the ring
* EN falls at t_off; the worst phase sets the ring's share of the minimum LOAD gap.

.param vdd=1.8
.param t_off=60n
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd} {t_off} {vdd} {t_off + 0.05n} 0)
Xring en ring_out vdd 0 ring
Vclear clear 0 0
Xload ring_out clear bit0 bit0_n vdd_load 0 tspc_toggle

.control
option temp=100
* One ring period at this corner, from a first run with EN held high.
* The split ring runs near 150 MHz at ss and 100 C after RC extraction, so
* the run is long enough for five rises at periods up to about 11 ns.
* Loop state lives in the const plot, since each tran opens a new plot
let drain_ns = 0
let period = 0
let phase = 0
let stop_at = 0
let drain = 0
let period_ns = 0
tran 5p 60n
meas tran t_one when v(ring_out)=0.9 rise=4
meas tran t_two when v(ring_out)=0.9 rise=5
let period = t_two - t_one
while phase lt 8
  let stop_at = 60n + phase * period / 8
  alterparam t_off = $&stop_at
  reset
  tran 5p 80n
  meas tran last_edge when v(ring_out)=0.9 cross=last
  let drain = (last_edge - stop_at) * 1e9
  if drain gt drain_ns
    let drain_ns = drain
  end
  let phase = phase + 1
end
let period_ns = period * 1e9
print period_ns
print drain_ns
.endc
.end
