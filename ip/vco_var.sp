.subckt vco_var tp tn vctrl

* one 20 um x 0.5 um accumulation device a side, 86 ff to 23 ff small signal
* l of 0.5 um trades q (40 or more at 4 ghz) against tuning ratio
xvp vctrl tp vctrl vctrl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvn vctrl tn vctrl vctrl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends vco_var
