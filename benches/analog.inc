* supplies
vsup vdd 0 {vdd}
vsupd vdd_dig 0 {vdd_dig}

* range threshold from the microcontroller
vvth vth_src 0 2.12
rvth vth_src vth 5k
cvth vth 0 10p

* unit of the bias reference resistor, for its value at the corner
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0

* detector: anode charge into the external capacitor
cpad pad 0 680p

* the analog part of the circuit; the bench drives the sequencer's lines
.include ../spice/pha_analog.spice
xdut vdd vdd_dig 0 pad aout vth hold_lv strobe_lv sel_lv cmp_lv pha_analog
rhold hold_drv hold_lv 50
rstrobe strobe_drv strobe_lv 50
rsel sel_drv sel_lv 50

.options method=gear
* the comparator's latch tail floats while strobe is low, which leaves the
* operating point singular at -40 C; 10 Tohm from every node fixes it
.options rshunt=1e13 reltol=1e-4
