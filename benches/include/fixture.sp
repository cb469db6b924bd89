* SOKO bench fixture: reference mirror, enable, trim and loads around the macro
* The bench defines the supply vbench, the mirror's set current iset into node pref and the
* enable source into node enin. The macro takes its supply through the ammeter vsupply.

vsupply vbench vdd 0

* reference current from a PMOS mirror, with the pin's 2 pF
xrefdiode pref pref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout irefout pref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref irefout iref 0
cref iref 0 2p

* enable through a kit buffer
xenbuf enin 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* trim code through 10 kohm ties
.param trim_code=8
.param trim0={trim_code - 2*floor(trim_code/2)}
.param trim1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim3={floor(trim_code/8) - 2*floor(trim_code/16)}
* The ties follow the bench supply, so no input rises above VDD during a supply ramp.
btrim0 trimset0 0 v=v(vbench)*{trim0}
btrim1 trimset1 0 v=v(vbench)*{trim1}
btrim2 trimset2 0 v=v(vbench)*{trim2}
btrim3 trimset3 0 v=v(vbench)*{trim3}
rtrim0 trimset0 trim0 10k
rtrim1 trimset1 trim1 10k
rtrim2 trimset2 trim2 10k
rtrim3 trimset3 trim3 10k

* macro
xdut vdd 0 en iref trim0 trim1 trim2 trim3 clk ready trip trin soko

* clock load
xclkload clk 0 0 vbench vbench clkload sky130_fd_sc_hd__inv_4
cclk clk 0 50f
xreadyload ready 0 0 vbench vbench readyload sky130_fd_sc_hd__inv_1

* PWM comparator input pair and its wiring
vpwmtail pwmtail 0 0.4
xpwmp vbench trip pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn vbench trin pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctrip trip 0 0.2p
ctrin trin 0 0.2p
