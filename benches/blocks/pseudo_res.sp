* pseudo_res.sp: pseudo-resistor drop, Rd, switches and leakage
* ---------------------------------------------------------------------------
* pseudo_res.sp       Pseudo-resistor drop, Rd and switches
* ---------------------------------------------------------------------------
.include kit.spice
.include ../../build/netlist/pseudo_res.spice
.option num_threads=1 gmin=1e-15

.param vsumref = {0.5 + 0.28*(vdd - 1.8)}

vdd    vdd      0  {vdd}
vsum   sum      0  {vsumref}
vref   vsum_ref 0  {vsumref}
vbyp   bypass   0  0
vpre   precharge 0 0
ivs    vs       0  20p

xdut   sum vs vsum_ref bypass precharge vdd 0 pseudo_res

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Drop and Rd at 20 pA, both polarities
* ---------------------------------------------------------------------------
dc ivs 19p 21p 1p
let vref0 = v(vsum_ref)[0]
let vdd0 = v(vdd)[0]
set vref0 = "$&vref0"
set vdd0 = "$&vdd0"
let drop = v(sum) - v(vs)
let drop_fwd_v = drop[1]
let rd_fwd_gohm = 1e-9*(drop[2] - drop[0])/2p
echo "drop_fwd_v = $&drop_fwd_v"
echo "rd_fwd_gohm = $&rd_fwd_gohm"
dc ivs -19p -21p -1p
let drop = v(vs) - v(sum)
let drop_rev_v = drop[1]
let rd_rev_gohm = 1e-9*(drop[2] - drop[0])/2p
echo "drop_rev_v = $&drop_rev_v"
echo "rd_rev_gohm = $&rd_rev_gohm"

* ---------------------------------------------------------------------------
* Switch on-resistance
* ---------------------------------------------------------------------------
alter ivs dc = 1u
alter vbyp dc = $vdd0
op
let ron_bypass_kohm = 1e-3*(v(sum) - v(vs))/1u
echo "ron_bypass_kohm = $&ron_bypass_kohm"
alter vbyp dc = 0
alter vpre dc = $vdd0
op
let ron_precharge_kohm = 1e-3*(v(vsum_ref) - v(vs))/1u
echo "ron_precharge_kohm = $&ron_precharge_kohm"

* held at vss, as in OFF
alter vsum dc = 0
alter vref dc = 0
alter vbyp dc = $vdd0
alter ivs dc = -1u
op
let vs_off_mv = 1e3*v(vs)
echo "vs_off_mv = $&vs_off_mv"

* ---------------------------------------------------------------------------
* Off leakage, switches open
* ---------------------------------------------------------------------------
alter vsum dc = $vref0
alter vref dc = $vref0
alter vbyp dc = 0
alter vpre dc = 0
alter ivs dc = 0
op
let leak_sum_pa = -1e12*i(vsum)
let leak_switch_sum_pa = 1e12*abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[ibd])
echo "leak_sum_pa = $&leak_sum_pa"
echo "leak_switch_sum_pa = $&leak_switch_sum_pa"

* bypass switch with the settled drop across it
alter ivs dc = 20p
op
let leak_bypass_pa = 1e12*abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id])
let leak_precharge_pa = 1e12*abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[id])
echo "leak_bypass_pa = $&leak_bypass_pa"
echo "leak_precharge_pa = $&leak_precharge_pa"
.endc
.end
