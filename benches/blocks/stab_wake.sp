* stab_wake.sp: stabilizer wake with summing and shunt nodes at vdd
* ---------------------------------------------------------------------------
* stab_wake.sp        Stabilizer wake from nodes at vdd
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
.param tbias   = 0
.param tpre    = {tbias + 32u}
.param trel    = {tpre + 48u}
.param tedge   = 2n
.param ileakp  = 20p
.param ileakn  = 20p

vdd    vdd      0  dc {vdd}
iibp   ibp      0  dc 20n pwl(0 0 1u 20n)
iibn   ibn      0  dc 20n pwl(0 0 1u 20n)
iibc   ibc      0  dc 20n pwl(0 0 1u 20n)
vref   refsrc   0  dc {vsumref} pwl(0 0 1u {vsumref})
rref   refsrc   vsum_ref 20k

vpre   presrc   0  dc 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} 0)
vbyp   bypsrc   0  dc 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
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

* nodes left at vdd by leakage
.ic v(sum_p)={vdd} v(sum_n)={vdd} v(vs_p)={vdd} v(vs_n)={vdd}

.control
set num_threads=1
save v(sum_p) v(sum_n) v(vs_p) v(vs_n) v(outp) v(outn)
let case = 0
while case < 2
  if case = 1
    alter @ilkn[dc] = 0
  end
  tran 1u 0.2 0 50u
  let od = v(outp) - v(outn)
  let scm = (v(sum_p) + v(sum_n))/2
  meas tran od_end find od at=0.2
  let aod = abs(od - od_end)
  meas tran od_rel find od at=80.1u
  let aodz = abs(od)
  meas tran od_max max aodz from=80.1u to=0.2
  let outside = (aod gt 12m)*(time gt 80.1u)
  let t_out = vecmax(outside*time)
  meas tran scm_end find scm at=0.2
  meas tran scm_peak max scm from=80.1u to=0.2
  meas tran vsp_end find v(vs_p) at=0.2
  meas tran vsn_end find v(vs_n) at=0.2
  let recentre_ms = 1e3*(t_out gt 0)*abs(t_out - 80u)
  let od_rel_mv = 1e3*od_rel
  let od_max_mv = 1e3*od_max
  let od_end_mv = 1e3*od_end
  if case = 0
    echo "recentre_ms_20_20 = $&recentre_ms"
    echo "out_diff_release_mv_20_20 = $&od_rel_mv"
    echo "out_diff_max_mv_20_20 = $&od_max_mv"
    echo "out_diff_end_mv_20_20 = $&od_end_mv"
    echo "sum_cm_end_v_20_20 = $&scm_end"
    echo "sum_cm_peak_v_20_20 = $&scm_peak"
  else
    echo "recentre_ms_20_0 = $&recentre_ms"
    echo "out_diff_release_mv_20_0 = $&od_rel_mv"
    echo "out_diff_max_mv_20_0 = $&od_max_mv"
    echo "out_diff_end_mv_20_0 = $&od_end_mv"
    echo "sum_cm_end_v_20_0 = $&scm_end"
    echo "sum_cm_peak_v_20_0 = $&scm_peak"
  end
  let case = case + 1
end
.endc
.end
