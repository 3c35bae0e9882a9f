* supplies
vsup vdd 0 {vdd}
vsupd vdd_dig 0 {vdd_dig}
.csparam vdd_dig_level={vdd_dig}

* microcontroller pins, 50 ohm drivers
eclk drv_clk 0 src_clk 0 {vdd_dig}
erst drv_rst 0 src_rst 0 {vdd_dig}
etrig drv_trig 0 src_trig 0 {vdd_dig}
eman drv_manual 0 src_manual 0 {vdd_dig}
emr drv_man_range 0 src_man_range 0 {vdd_dig}
rclk drv_clk clk 50
rrst drv_rst rst_n 50
rtrig drv_trig trig 50
rman drv_manual manual 50
rmr drv_man_range man_range 50

* range threshold from the microcontroller
vvth vth_src 0 2.12
rvth vth_src vth 5k
cvth vth 0 10p

* unit of the bias reference resistor, for its value at the corner
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0

* detector: anode charge into the external capacitor
cpad pad 0 680p

* adc: 10 pF reset to 0 V while valid is low, then charged through 1 kOhm
radc aout adc_in 1k
* smooth switches: 1 ohm on, 1 Tohm off, 25 mV transition
gadc adc_in adc cur = (v(adc_in) - v(adc)) * (1e-12 + 0.5 + 0.5 * tanh((v(valid) - 0.6) / 0.025))
greset adc 0 cur = v(adc) * (1e-12 + 0.05 - 0.05 * tanh((v(valid) - 0.6) / 0.025))
cadc adc 0 10p

* the whole circuit
.include ../spice/pha_top.spice
xdut vdd vdd_dig 0 pad aout vth clk rst_n trig manual man_range range valid pha_top

.options method=gear
* the comparator's latch tail floats while strobe is low, which leaves the
* operating point singular at -40 C; 100 Gohm from every node fixes it (14 pA
* at 1.4 V, 28 uV on a 10 pF hold capacitor in 20 us). 10 and 1 Tohm left
* mismatch samples stopping with 'timestep too small' 40 to 300 ns after the
* strobe, which 100 Gohm passes.
.options rshunt=1e11
* ngspice drops trtol to 1 when XSPICE devices are present, which triples
* the time points of this bench without changing its readings; 5 rather
* than 7, with a tighter abstol, because two mismatch samples stopped with
* 'timestep too small' at the hold and strobe edges. With the default reltol
* a slow_cold sample still stopped 0.3 ns into the strobe's fall, where Newton
* did not converge even at the least step, and any change of tolerance moved
* the stop to another sample; reltol of 5e-4 passes every run.
.options xtrtol=5 abstol=1e-13 reltol=5e-4

