* ---------------------------------------------------------------------------
* fixture.spice       Sensor drive and ADC sampler load
* ---------------------------------------------------------------------------

* Sensor: differential drive behind 10 kohm per side, 2 pF electrode per pin.
* The source resistors are noiseless, as the noise row asks.
.subckt sensor drivep driven inp inn vss
rsp drivep inp 10k noisy=0
rsn driven inn 10k noisy=0
cep inp vss 2p
cen inn vss 2p
.ends sensor

* ADC sampler: 5 pF through its 1 kohm switch
.subckt sampler out vss
rsw out hold 1k
chold hold vss 5p
.ends sampler

* Host logic: 1 MHz clock for a set number of cycles, reset, enable
* Every edge is 5 ns, through 1 kohm into 50 fF of pin and wire.
* en falls at t_disable, which is left past the longest settle (3000 s) unless a
* bench powers the channel down.
.subckt host clk rst_n en vss clocks=180 t_reset=15u t_enable=30u t_disable=1e4
vclk clk_src vss pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u {clocks})
rclk clk_src clk 1k
cclk clk vss 50f
vrst rst_src vss pwl(0 0 {t_reset} 0 {t_reset + 5n} {vdd})
rrst rst_src rst_n 1k
crst rst_n vss 50f
ven en_src vss pwl(0 0 {t_enable} 0 {t_enable + 5n} {vdd} {t_disable} {vdd} {t_disable + 5n} 0)
ren en_src en 1k
cen en vss 50f
.ends host
