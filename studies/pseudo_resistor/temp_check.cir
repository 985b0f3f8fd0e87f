* TEMPERATURE IN THE CONTROL BLOCK
* Compares .temp with "option temp" given after the circuit is loaded.
.include pairs.cir

vdrive b 0 dc 0
va a 0 dc 0
xbare a b pseudo_bare w=0.42 l=1

btemp temp 0 v=temper
rtemp temp 0 1

.control
op
let deck_temp = v(temp)
let deck_vth = @m.xbare.xleft.msky130_fd_pr__pfet_01v8[vth]
print deck_temp deck_vth

option temp=85
op
let option_temp = v(temp)
let option_vth = @m.xbare.xleft.msky130_fd_pr__pfet_01v8[vth]
print option_temp option_vth

reset
op
let reset_temp = v(temp)
let reset_vth = @m.xbare.xleft.msky130_fd_pr__pfet_01v8[vth]
print reset_temp reset_vth
.endc
