ptat_bias start-up from a supply ramp
.options method=gear reltol=1e-4

* supply ramp
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vcc 2

xbias vcc 0 lna lo if det test cas sw sense sense1 ptat_bias

* diode loads, ptat current probed in the lo branch
xqlna lna lna 0 0 npn13G2 Nx=1
vprobe lo lod 0
xqlo lod lod 0 0 npn13G2 Nx=1
xqif if if 0 0 npn13G2 Nx=1
xqdet det det 0 0 npn13G2 Nx=1
xqtest test test 0 0 npn13G2 Nx=1
xrsense sense 0 0 rppd w=1u l=14.45u
xrsense1 sense1 0 0 rppd w=1u l=14.45u
xccas cas 0 cap_cmim w=36u l=36u
xcsw sw 0 cap_cmim w=36u l=36u

* designed ptat current, 0.2 mA at 300 K
bdesign design 0 v = 0.2e-3*(temper + 273.15)/300.15

.control
set num_threads=1

* live value with the supply at vdd
op
set live = "$&i(vprobe)"
set design = "$&v(design)"
set vfinal = "$&v(supply)"

* ramp from all nodes at zero
tran 2n 5u uic
let ptat = i(vprobe)
let live = $live
let design = $design
let vfinal = $vfinal
let above = v(vcc) ge 0.9*vfinal
let t90 = vecmin(time + 1 - above)
let outside = abs(ptat - live) gt 0.05*live
let tlast = vecmax(time*outside)
let iend = ptat[length(ptat) - 1]
let settle = 1000

* a dead or wrong live point, or a ramp that never arrives, fails the row
if abs(live - design) < 0.25*design
  if outside[length(outside) - 1] = 0
    let settle = 1e6*(tlast - t90)
    if settle < 0
      let settle = 0
    end
  end
end

let live_ua = 1e6*live
let end_ua = 1e6*iend
echo "settle_us = $&settle"
echo "i_ptat_live_ua = $&live_ua"
echo "i_ptat_end_ua = $&end_ua"
.endc
.end
