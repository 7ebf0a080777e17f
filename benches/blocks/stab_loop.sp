* stab_loop.sp: stabilizer loop settle, high-pass corner and margins
* ---------------------------------------------------------------------------
* stab_loop.sp        Stabilizer loop settle and margins
* ---------------------------------------------------------------------------
.include kit.spice
.include ../../build/netlist/stab_ota.spice
.include ../../build/netlist/stab_cm.spice
.include ../../build/netlist/pseudo_res.spice
.option num_threads=1 gmin=1e-14

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
.param vsumref = {0.5 + 0.28*(vdd - 1.8)}
.param tbias   = 12u
.param tpre    = {tbias + 32u}
.param trel    = {tpre + 48u}
.param tedge   = 2n
.param tstop   = 0.6
.param ileakp  = 20p
.param ileakn  = 20p

vdd    vdd      0  dc {vdd} pwl(0 0 10u {vdd})
iibp   ibp      0  dc 20n pwl(0 0 {tbias} 0 {tbias+1u} 20n)
iibn   ibn      0  dc 20n pwl(0 0 {tbias} 0 {tbias+1u} 20n)
iibc   ibc      0  dc 20n pwl(0 0 {tbias} 0 {tbias+1u} 20n)
vref   refsrc   0  dc {vsumref} pwl(0 0 {tbias} 0 {tbias+1u} {vsumref})
rref   refsrc   vsum_ref 20k

vpre   presrc   0  dc 0 pwl(0 0 10u {vdd} {tpre} {vdd} {tpre+tedge} 0)
vbyp   bypsrc   0  dc 0 pwl(0 0 10u {vdd} {trel} {vdd} {trel+tedge} 0)
vbst   bstsrc   0  dc 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
rpre   presrc   precharge 1k
rbyp   bypsrc   bypass    1k
rbst   bstsrc   boost     1k

* ---------------------------------------------------------------------------
* Stand-in OTA: gain 2500, 16 kHz pole, output common mode at vdd/2
* ---------------------------------------------------------------------------
eocm   ocm      0  vdd 0 0.5
gota   0        xd sum_n sum_p 1m
rota   xd       0  2.5meg
cota   xd       0  3.98p
eoutp  outp_i   ocm xd 0  0.5
eoutn  outn_i   ocm xd 0 -0.5
rop    outp_i   outp 100
ron    outn_i   outn 100
cpp    sum_p    0  0.8p
cpn    sum_n    0  0.8p

* ---------------------------------------------------------------------------
* Channel around the stabilizer
* ---------------------------------------------------------------------------
vsigp  sigp     0  dc 0 ac 0
vsign  sign     0  dc 0 ac 0
rsenp  sigp     inp 10k
rsenn  sign     inn 10k
celp   inp      0  2p
celn   inn      0  2p

xcinp  sum_p inp  sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=10
xcinn  sum_n inn  sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=10
xcfp   sum_p outp sky130_fd_pr__cap_mim_m3_1 W=14 L=14
xcfn   sum_n outn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
xcdp   sum_p vs_p sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
xcdn   sum_n vs_n sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
xcsp   vs_p  0    sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=28
xcsn   vs_n  0    sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=28

ilkp   0        sum_p {ileakp}
ilkn   0        sum_n {ileakn}

rlp    outp     ldp 1k
rln    outn     ldn 1k
clp    ldp      0  5p
cln    ldn      0  5p

* loop breaks, gates only on the far side
vinjp  outp_s   outp  dc 0 ac 0
vinjn  outn_s   outn  dc 0 ac 0
vinjc  cmc_s    cmc   dc 0 ac 0

xprp   sum_p vs_p vsum_ref bypass precharge vdd 0 pseudo_res
xprn   sum_n vs_n vsum_ref bypass precharge vdd 0 pseudo_res
xsop   vdd 0 outp_s outn_s vs_p cmc_s ibp boost stab_ota
xson   vdd 0 outn_s outp_s vs_n cmc_s ibn boost stab_ota
xscm   vdd 0 sum_p sum_n vsum_ref cmc ibc stab_cm

* Rd probe, moved to the settled levels after the settle
vrsum  rsum     0  dc 0.5
vrvs   rvs      0  dc 0.3
xprd   rsum rvs vsum_ref 0 0 vdd 0 pseudo_res

.control
set num_threads=1
save v(sum_p) v(sum_n) v(vs_p) v(vs_n) v(outp) v(outn) v(cmc) v(inp) v(inn) v(outp_s) v(outn_s) v(cmc_s) vrvs#branch

* ---------------------------------------------------------------------------
* Wake and settle
* ---------------------------------------------------------------------------
tran 1m 0.6 0 1m
let scm = (v(sum_p) + v(sum_n))/2
let tend = time[length(time)-1]
let tback = tend - 20m
meas tran sp_end find v(sum_p) at=tend
meas tran sn_end find v(sum_n) at=tend
meas tran vp_end find v(vs_p)  at=tend
meas tran vn_end find v(vs_n)  at=tend
meas tran sp_back find v(sum_p) at=tback
meas tran sn_back find v(sum_n) at=tback
meas tran vp_back find v(vs_p)  at=tback
meas tran vn_back find v(vs_n)  at=tback
meas tran scm_peak max scm from=100u to=tend
meas tran od_end find v(outp) at=tend
meas tran on_end find v(outn) at=tend
let drift_mv = 1e3*max(max(abs(sp_end - sp_back), abs(sn_end - sn_back)), max(abs(vp_end - vp_back), abs(vn_end - vn_back)))
let sum_cm_v = (sp_end + sn_end)/2
let sum_cm_peak_v = scm_peak
let shunt_p_v = vp_end
let shunt_n_v = vn_end
let out_diff_mv = 1e3*(od_end - on_end)
echo "drift_mv = $&drift_mv"
echo "sum_p_v = $&sp_end"
echo "sum_n_v = $&sn_end"
echo "sum_cm_v = $&sum_cm_v"
echo "sum_cm_peak_v = $&sum_cm_peak_v"
echo "shunt_p_v = $&shunt_p_v"
echo "shunt_n_v = $&shunt_n_v"
echo "out_diff_mv = $&out_diff_mv"
set tsp = "$&sp_end"
set tvp = "$&vp_end"
let tvpl = vp_end - 2m
let tvph = vp_end + 2m
set tvpl = "$&tvpl"
set tvph = "$&tvph"

* ---------------------------------------------------------------------------
* Operating point for the small-signal runs
* ---------------------------------------------------------------------------
op
let op_err_mv = 1e3*max(abs(v(sum_p) - $tsp), abs(v(vs_p) - $tvp))
echo "op_vs_settle_mv = $&op_err_mv"
alter vrsum dc = $tsp
dc vrvs $tvpl $tvph 2m
let rd_gohm = 1e-9*4m/abs(i(vrvs)[0] - i(vrvs)[2])
let ipr_pa = 1e12*i(vrvs)[1]
echo "rd_gohm = $&rd_gohm"
echo "ipr_pa = $&ipr_pa"

* high-pass corner
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
ac dec 40 0.1 100k
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let hdb = db(h)
meas ac href find hdb at=1k
let hnorm = hdb - href
meas ac f1_hz when hnorm=-3.0103 rise=1
meas ac peak_db max hnorm from=0.1 to=1k
let hmag = mag(h)
meas ac g25 find hmag at=25k
echo "f1_hz = $&f1_hz"
echo "peak_db = $&peak_db"
echo "gain_25k = $&g25"

* differential stabilizer loop
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 0.1 100k
let ret = (v(outp) - v(outn))/(v(outp_s) - v(outn_s))
let retmag = mag(ret)
let retph = 180/pi*cph(ret)
meas ac fu_hz when retmag=1 fall=1
meas ac pm_deg find retph at=fu_hz
echo "stab_fu_hz = $&fu_hz"
echo "pm_stab_deg = $&pm_deg"

* common-mode loop
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 40 0.01 100k
let ret = v(cmc)/v(cmc_s)
let retmag = mag(ret)
let retph = 180/pi*cph(ret)
meas ac fcm_hz when retmag=1 fall=1
meas ac pmcm_deg find retph at=fcm_hz
echo "cm_fu_hz = $&fcm_hz"
echo "pm_cm_deg = $&pmcm_deg"
.endc
.end
