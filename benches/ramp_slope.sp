* cti_ramp slope bench, included after the kit models, the cell and its .param lines
.csparam vdd_bench={vdd}
.csparam units_bench={units}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* SINK BIAS FROM IDEAL SOURCES
ibias vdd nbias {ibias}
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w={bias_w} l={bias_l}
vshift nshift 0 {casc_shift}
ecasc ncasc nshift nbias 0 1

* RESET LOW FOR THE FIRST 0.5 US
vreset reset_b 0 pulse(0 {vdd} 0.5u 1n 1n 100u 200u)

xdut ramp reset_b nbias ncasc vdd vss cti_ramp

* TWIN WITH RAMP HELD, FOR THE SINK CURRENT
xheld hold vdd nbias ncasc vdd vss cti_ramp
vhold hold 0 {vdd}

* DESIGNED MIM UNIT WITH THIS CORNER'S CARD
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
vcref cref 0 0

.control
set num_threads=1
let upper = vdd_bench - 0.1
let lower = vdd_bench - 0.8

* sink current over the measured range, as the harmonic mean that sets the fall time
dc vhold $&lower $&upper 0.005
let isink = -i(vhold)
let ieff = 1 / mean(1 / isink)
let cunit = @c.xcref.c1[capacitance]
let cdesign = cunit * units_bench
echo "measured sink_current_a $&ieff"
echo "measured design_capacitance_f $&cdesign"

tran 1n 6u 0 2n
meas tran t_upper when v(ramp)=$&upper fall=1
meas tran t_lower when v(ramp)=$&lower fall=1
let slope = (upper - lower) / (t_lower - t_upper)
echo "measured slope_v_per_s $&slope"
quit
.endc
