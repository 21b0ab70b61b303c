* awaiq_mode: receivers of the mode pins
.subckt awaiq_mode vdd vss band lsb enable bandon bandoff lsbon lsboff enon enoff

* two inverters a pin, giving both senses for the switches of the divider and bias
* The input pmos is lvt, because a standard-vt pmos holds the trip near vdd - |vtp| (0.64 V at
* slow) whatever its width. Its 1.45 um centres the trip between slow and fast, and l = 1 keeps
* its leakage with the pin high to about 6 nA at fast.
* the other devices are 0.5 um long, because minimum-length inverters leak 0.17 uA at fast in power-down
* the second stage drives only switch gates, so it is no larger than the first
xbandinp bandoff band vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48
xbandinn bandoff band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandoutp bandon bandoff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandoutn bandon bandoff vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

xlsbinp lsboff lsb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48
xlsbinn lsboff lsb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsboutp lsbon lsboff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsboutn lsbon lsboff vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

xenableinp enoff enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48
xenableinn enoff enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenableoutp enon enoff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenableoutn enon enoff vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs, so that an open pin reads 0
* four 20 um devices in series draw under 1 uA from a pin driven high
xbandpull1 band vdd bandpull1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandpull2 bandpull1 vdd bandpull2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandpull3 bandpull2 vdd bandpull3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandpull4 bandpull3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

xlsbpull1 lsb vdd lsbpull1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsbpull2 lsbpull1 vdd lsbpull2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsbpull3 lsbpull2 vdd lsbpull3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsbpull4 lsbpull3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

xenablepull1 enable vdd enablepull1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenablepull2 enablepull1 vdd enablepull2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenablepull3 enablepull2 vdd enablepull3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenablepull4 enablepull3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends awaiq_mode
