* in_switch.sp: input switch resistance, noise, leakage and release timing
* ---------------------------------------------------------------------------
* in_switch.sp        Input switch resistance, leakage and release timing
* ---------------------------------------------------------------------------
.include kit.spice
.include ../../build/netlist/in_switch.spice
.include ../../build/netlist/pseudo_res.spice
.include ../../build/netlist/bias_gen.spice
.option num_threads=1 gmin=1e-15

vdd    vdd    0  {vdd}
vddr   vddr   0  {vdd}                      ; pseudo_res apart, so idd is the switch alone
* The ramp of the series switch's sweep starts after the release run ends.
vpin   inp    0  dc 0.9 ac 1 pwl(0 0.9 1u 0.9 2u 0.4 10u 0.4 110u {vdd - 0.4})
vpinn  inn    0  0.9
vbyp   bypass 0  dc 0 pulse({vdd} 0 100n 1n 1n 1 2)
iplate cinp   0  0

* Cin into one summing node, held by a pseudo-resistor
cp     cinp   sum 4p
cn     cinn   sum 4p
csum   sum    0   4p
vpre   precharge 0 0
ven    bias_en 0 {vdd}
cs     vs     0  50p

xdut   vdd 0 inp inn cinp cinn bypass vsum_ref precharge bias_en vbp vbn in_switch

* bias apart, so idd is the switch alone; its nA outputs into diodes
vddb   vddb   0  {vdd}
xbias  vddb 0 bias_en vbp vbpc vbnc vbn vocm vsum_ref ibsp ibsn ibcm ibcmfb precharge bias_gen
xlsp   ibsp ibsp vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsn   ibsn ibsn vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcm   ibcm ibcm vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xres   sum vs vsum_ref bypass precharge vddr 0 pseudo_res

.control
set num_threads=1
op
let vdd0 = v(vdd)
set vdd0 = "$&vdd0"
let vtop = vdd0 - 0.4
set vtop = "$&vtop"
let vmid = vdd0/2
set vmid = "$&vmid"

* ---------------------------------------------------------------------------
* Series switch over the input common mode
* ---------------------------------------------------------------------------
alter iplate dc = 1u
* A slow ramp in place of a DC sweep: at ss, -40 C and 1.98 V the sweep's
* operating point fails near the top and ngspice's transient op then starts
* from the bypass source's first value, which opens the switch.
tran 0.1u 110u
let ron = (v(inp) - v(cinp))/1u
meas tran ron_max_ohm max ron from=10u to=110u
meas tran ron_min_ohm min ron from=10u to=110u
meas tran ron_09_ohm find ron when v(inp)=0.9 rise=1 td=10u
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_09_ohm = $&ron_09_ohm"

* lag of Ron against Cin at 25 kHz, worst common mode
let lag_25k_deg = 180/pi*2*pi*25e3*ron_max_ohm*4e-12
echo "lag_25k_deg = $&lag_25k_deg"
let ron_ratio = ron_max_ohm/ron_09_ohm
set ron_ratio = "$&ron_ratio"

* both sides at 0.9 V, then scaled to the worst common mode
alter iplate dc = 0
noise v(cinp,cinn) vpin lin 1 8k 8k
setplot noise1
let noise_09_nv = 1e9*onoise_spectrum
let noise_worst_nv = noise_09_nv*sqrt($ron_ratio)
echo "noise_09_nv = $&noise_09_nv"
echo "noise_worst_nv = $&noise_worst_nv"

* ---------------------------------------------------------------------------
* Plates held at the pins' common mode by the followers in BYPASS
* ---------------------------------------------------------------------------
alter vbyp dc = $vdd0
alter vpin dc = 0.95
alter vpinn dc = 0.85
op
let plate_cm_mv = 1e3*(v(cinp) - 0.9)
let plate_diff_mv = 1e3*(v(cinp) - v(cinn))
echo "plate_cm_mv = $&plate_cm_mv"
echo "plate_diff_mv = $&plate_diff_mv"
alter iplate dc = 1u
op
let rshort_kohm = 1e-3*(v(xdut.mid) - v(cinp))/1u
echo "rshort_kohm = $&rshort_kohm"

* pin leakage with the switches open, and the followers' supply current
alter iplate dc = 0
alter vpin dc = 0.9
alter vpinn dc = 0.9
op
let leak_pin_pa = 1e12*abs(i(vpin))
let idd_bypass_ua = -1e6*i(vdd)
echo "leak_pin_pa = $&leak_pin_pa"
echo "idd_bypass_ua = $&idd_bypass_ua"

* ---------------------------------------------------------------------------
* Release timing against the pseudo-resistor bypass
* ---------------------------------------------------------------------------
tran 0.05n 400n
meas tran t_release when v(bypass)=$vmid fall=1
meas tran t_bypass_open when v(xres.byp)=$vmid fall=1
meas tran t_short_open when v(xdut.byp)=$vmid fall=1
meas tran t_series_close when v(xdut.son)=$vmid rise=1
let bypass_open_ns = 1e9*(t_bypass_open - t_release)
let short_open_ns = 1e9*(t_short_open - t_release)
let series_close_ns = 1e9*(t_series_close - t_release)
let release_gap_ns = 1e9*(t_series_close - t_bypass_open)
echo "bypass_open_ns = $&bypass_open_ns"
echo "short_open_ns = $&short_open_ns"
echo "series_close_ns = $&series_close_ns"
echo "release_gap_ns = $&release_gap_ns"
.endc
.end
