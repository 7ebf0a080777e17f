* idle: supply current with enable low and the clock stopped
.include $ROOT/spice/channel.spice
.include $ROOT/spice/top_cells.spice
.include $ROOT/benches/fixture.spice

* ---------------------------------------------------------------------------
* Wake at 30 us, clock stops at 180 us, en falls at 300 us
* ---------------------------------------------------------------------------
.param ileakp=20p ileakn=20p

vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 inp inn outp outn en clk rst_n ready petacap
xhost clk rst_n en 0 host clocks=180 t_disable=300u
crdy ready 0 50f

vcm drive_cm 0 0.9
xsensor drive_cm drive_cm inp inn 0 sensor
xloadp outp 0 sampler
xloadn outn 0 sampler
ileakp 0 xdut.xchan.sump dc {ileakp}
ileakn 0 xdut.xchan.sumn dc {ileakn}

.control
let leak_p = @ileakp[dc] * 1e12
let leak_n = @ileakn[dc] * 1e12
echo "ileakp_pa = $&leak_p"
echo "ileakn_pa = $&leak_n"
save i(vsup) v(ready) v(en) v(clk) v(xdut.xchan.sump) v(xdut.xchan.vsp)
tran 1u 3m 0 20u
meas tran ready_run find v(ready) at=250u
meas tran ready_off find v(ready) at=3m
meas tran supply avg i(vsup) from=2m to=3m
meas tran sum_off find v(xdut.xchan.sump) at=3m
meas tran shunt_off find v(xdut.xchan.vsp) at=3m
* the figure stands only if the sequencer reached RUN and then powered down
let ipd = -supply * 1e6
echo "ready_run_v = $&ready_run"
if ready_run > 0.9 and ready_off < 0.1
  echo "ipd_ua = $&ipd"
else
  echo "idle: the sequencer did not reach RUN and power down"
end
echo "ready_off_v = $&ready_off"
echo "sum_off_v = $&sum_off"
echo "shunt_off_v = $&shunt_off"
.endc
.end
