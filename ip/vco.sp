.subckt vco tp tn vctrl band4 band3 band2 band1 band0 op on ib_buf vdd vss

xcore tp tn vdd vss vco_core
xbank tp tn band4 band3 band2 band1 band0 vdd vss vco_bank
xbuf tp tn op on ib_buf vdd vss vco_buf

* varactor, five units, for 1.8 steps of reach in every band at ss and kvco
* within the pump's range at every corner
xvar1 tp tn vctrl vss vco_var
xvar2 tp tn vctrl vss vco_var
xvar3 tp tn vctrl vss vco_var
xvar4 tp tn vctrl vss vco_var
xvar5 tp tn vctrl vss vco_var

* estimated wire loads
cwtp tp vss 15f
cwtn tn vss 15f
cwop op vss 5f
cwon on vss 5f
cwvc vctrl vss 10f

.ends vco
