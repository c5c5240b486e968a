* saruwb power-down control

.subckt enable en asleep awake vdd vss

* hold en high when undriven
* Eight 10 um gates in series keep the pull-up under 0.2 uA at ff_cold, so
* a driven-low pin costs almost nothing, yet an open pin still wakes the part.
xpullup1 pullup1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first of eight series gates, 0.19 uA at ff_cold
xpullup2 pullup2 vss pullup1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate
xpullup3 pullup3 vss pullup2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate
xpullup4 pullup4 vss pullup3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate
xpullup5 pullup5 vss pullup4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate
xpullup6 pullup6 vss pullup5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate
xpullup7 pullup7 vss pullup6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate
xpullup8 en vss pullup7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series gate

* buffer the pin into both polarities
xsleepn asleep en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xsleepp asleep en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xwaken awake asleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xwakep awake asleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic

.ends enable
