.subckt pha_th vdd vss in hold holdb out fb ib
xhold vdd vss in hold holdb held pha_hold
xbuf vdd vss held out fb ib pha_buf

* hold node to buffer gate
Cw_held held vss 20f
.ends pha_th
