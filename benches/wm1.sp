Write '1' margin of one tulse_cell
* A DC wordline sweep is meaningless here: with the footer off Q drifts up
* through P1's leakage, so the margin is bisected on the write pulse's level.

.param amp={vdd}
.csparam vtop={vdd}
.csparam half={vdd/2}

vcell vdda 0 {vdd}
vbl bl 0 {vdd}
x1 bl wl wwl vdda 0 tulse_cell

* WWL falls 0.5 ns ahead of the 8 ns WL pulse and rises 0.5 ns after it
vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 9.7n 0 9.8n {vdd})
vwl wl 0 pulse(0 {amp} 1.6n 100p 100p 7.9n 100n)

.ic v(x1.q)=0 v(x1.qb)={vdd} v(x1.f)=0
.tran 10p 13n

.control
* bisect the WL level between 0 and vdd + 0.4 V, 0.5 mV resolution
set lo = 0
let top = vtop + 0.4
set hi = $&top
set flipped = 0
let step = 0
while step < 12
  let mid = ($lo + $hi) / 2
  set amplitude = $&mid
  alterparam amp = $amplitude
  reset
  tran 10p 13n
  let qend = v(x1.q)[length(v(x1.q)) - 1]
  if qend > half
    set hi = $amplitude
    set flipped = 1
  else
    set lo = $amplitude
  end
  destroy all
  let step = step + 1
end

* a cell that never flips reads -400 mV
let margin = (vtop - $hi) * 1000
if $flipped = 0
  let margin = -400
end
echo wm1_mv = $&margin
echo wm1_amplitude_v = $hi
.endc
.end
