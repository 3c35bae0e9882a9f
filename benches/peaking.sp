peaking time of the high-gain channel at its hold capacitor, 5 MIP, track mode
.include peaking.inc
.end
