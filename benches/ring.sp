Ring oscillator bench: frequency over temperature, supply power and supply sensitivity
* ring_out clocks tspc_toggle, the first counter bit, on a supply of its own.
* Each pass runs until ring_out has risen settle + span times, and the
* frequency is taken over the span of whole periods from the settle-th rise
* to the last. The sixth pass repeats 25 C with every supply 10 mV high. It is
* left out of mismatch samples, where the kit's MC_MM_SWITCH is 1, since no
* row reads the supply error of a sample.

.param vdd=1.8
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xring en ring_out vdd 0 ring
Vclear clear 0 0
Xload ring_out clear bit0 bit0_n vdd_load 0 tspc_toggle
Vmismatch mismatch 0 {MC_MM_SWITCH}

.control
* Loop state and results live in the const plot, since each tran opens a new plot
* Bit 0 toggles at every rise, so the ring's load, and its period, alternate
* between two values. An even span holds as many of each.
let settle = 6
let span = 10
let needed = settle + span
let stop = 4n
let step = 10p
let tries = 0
let rises = 0
let f_t0 = 0
let f_t25 = 0
let f_t50 = 0
let f_t75 = 0
let f_t100 = 0
let power_t0 = 0
let power_t25 = 0
let power_t50 = 0
let power_t75 = 0
let power_t100 = 0
let r_t0 = 0
let r_t25 = 0
let r_t50 = 0
let r_t75 = 0
let r_t100 = 0
let f_t25_vplus = 0
let power_t25_vplus = 0
let f_ratio = 0
let power_uw = 0
let pass = 0
let vplus = 0
let mismatch_on = 0
foreach t 0 25 50 75 100 25
  let pass = pass + 1
  set key = t$t
  if pass = 6
    let mismatch_on = v(mismatch)[0] gt 0.5
    if mismatch_on
      break
    end
    set key = t25_vplus
    alterparam vdd = $&vplus
    reset
  end
  option temp=$t
  let tries = 0
  let rises = 0
  while rises lt needed
    tran $&step $&stop
    * Rises are counted at 0.9 V, the level of every measure below, so that a
    * rise cut off by the end of a try between half the supply and 0.9 V is
    * not counted when the supply is below 1.8 V
    let high = v(ring_out) gt 0.9
    let last = length(high) - 1
    let before = length(high) - 2
    let edges = high[1,$&last] - high[0,$&before]
    let rises = mean(edges gt 0) * length(edges)
    let tries = tries + 1
    if tries ge 8
      break
    end
    if rises lt needed
      let stop = stop * 2
      * Once the ring runs, the next try is sized from its period as later passes are
      if rises gt 2
        meas tran t_early when v(ring_out)=0.9 rise=2
        meas tran t_later when v(ring_out)=0.9 rise=3
        let stop = 1.15 * (0.25n + needed * (t_later - t_early))
        let step = (t_later - t_early) / 200
      end
    end
  end
  * A ring that stopped or never started leaves the deck without figures
  if rises lt needed
    echo "Error: ring_out gave $&rises of $&needed rising edges at $t C"
    quit
  end
  let vplus = v(vdd)[0] + 0.01
  meas tran t_first when v(ring_out)=0.9 rise=$&settle
  meas tran t_last when v(ring_out)=0.9 rise=$&needed
  meas tran supply avg i(Vdd) from=t_first to=t_last
  let f_$key = (needed - settle) / (t_last - t_first)
  let power_$key = -supply * v(vdd)[0] * 1e6

  * Bit-0 rises per second over the same span, as a check on f. Bit 0's
  * crossings both ways are halved, each counted if the sample after it lies
  * in [t_first, t_last), so that a span of either parity reads exactly.
  if pass lt 6
    let bit_high = v(bit0) gt 0.5 * v(vdd_load)[0]
    let bit_changes = bit_high[1,$&last] ne bit_high[0,$&before]
    let sample_time = time[1,$&last]
    let inside = (sample_time ge t_first) and (sample_time lt t_last)
    let crossings = nint(mean(bit_changes and inside) * length(inside))
    let r_$key = crossings / 2 / (t_last - t_first)
  end
  * The next pass is sized from this period with 15 % to spare, over the
  * 3 to 6 % that each 25 C step slows the ring and its start-up
  let stop = 1.15 * (0.25n + needed / f_$key)
  let step = 1 / (f_$key * 200)
end
let f_ratio = f_t0 / f_t100
let power_uw = power_t25
print f_t0
print f_t25
print f_t50
print f_t75
print f_t100
print mismatch_on
if mismatch_on = 0
  print f_t25_vplus
end
print r_t0
print r_t25
print r_t50
print r_t75
print r_t100
print f_ratio
print power_uw
.endc
.end
