.control
let stop = 40n
let step = 10p
foreach t 0 100
  option temp=$t
  tran $&step $&stop
  meas tran t_early when v(ring_out)=0.9 rise=2
  meas tran t_later when v(ring_out)=0.9 rise=3
  let stop = 0.25n + 62 * (t_later - t_early)
  let step = (t_later - t_early) / 200
  tran $&step $&stop
  let k = 1
  while k le 60
    meas tran tr when v(ring_out)=0.9 rise=$&k
    echo "rise $t $&k $&tr"
    let k = k + 1
  end
  let stop = 40n
  let step = 10p
end
.endc
