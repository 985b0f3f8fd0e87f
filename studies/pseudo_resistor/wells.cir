* WELLS ON THE FLOATING NODE AND ON VREF
* One element of the sized chain between a floating node and vref, with the
* off reset switch beside it or without. run.tcl sets supply, which only the
* switch gate sees, and shift, which lowers every source by the same amount.
*
* Each n-well gets the kit's well diode from the substrate. A well around one
* device is the minimum well around its diffusion (0.42 x 0.93 um plus 0.18 um
* on each side, widened to the 0.84 um minimum well width), without a tap.
* The shared vref well holds both devices and the switch side by side.

.param own_area={0.84*1.29} own_perim={2*(0.84+1.29)}
.param shared_area={2.16*1.29} shared_perim={2*(2.16+1.29)}

* OLD LAYOUT
* Each body on its own source, so one well sits on the floating node and the
* other on the far end.
.subckt element_own float far sub
xleft mid mid float float sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xright mid mid far far sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwell_float sub float sky130_fd_pr__model__parasitic__diode_pd2nw area={own_area} perim={own_perim}
xwell_far sub far sky130_fd_pr__model__parasitic__diode_pd2nw area={own_area} perim={own_perim}
.ends element_own

* WELLS ON VREF
.subckt element_vref float far sub
xleft mid mid float far sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xright mid mid far far sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwell sub far sky130_fd_pr__model__parasitic__diode_pd2nw area={shared_area} perim={shared_perim}
.ends element_vref

* RESET SWITCH
* Body on vref in both layouts, so it shares the far well.
.subckt reset_switch float far gate
xswitch float gate far far sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends reset_switch

vref vref 0 dc {0.83 - shift}
vsub sub 0 dc {-shift}
vdd vdd 0 dc {supply - shift}

* FLOATING NODES
* A zero-DC current source on each node reads its AC impedance at 1e-12 Hz.
xown f_own vref sub element_own
cown f_own 0 0.134p
iown 0 f_own dc 0 ac 1

xownsw f_ownsw vref sub element_own
xownsw_switch f_ownsw vref vdd reset_switch
cownsw f_ownsw 0 0.134p
iownsw 0 f_ownsw dc 0 ac 1

xvref f_vref vref sub element_vref
cvref f_vref 0 0.134p
ivref 0 f_vref dc 0 ac 1

xvrefsw f_vrefsw vref sub element_vref
xvrefsw_switch f_vrefsw vref vdd reset_switch
cvrefsw f_vrefsw 0 0.134p
ivrefsw 0 f_vrefsw dc 0 ac 1

* temperature probe
btemp temp 0 v=temper
rtemp temp 0 1

.control
op
print v(temp) v(vdd)

foreach c own ownsw vref vrefsw
  let offset_{$c} = v(f_{$c}) - v(vref)
  print offset_{$c}
end

* conductances at the operating point
foreach c own ownsw vref vrefsw
  let gch_left_{$c} = @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gm] + @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gds]
  let gch_right_{$c} = @m.x{$c}.xright.msky130_fd_pr__pfet_01v8[gm] + @m.x{$c}.xright.msky130_fd_pr__pfet_01v8[gds]
  let gbd_left_{$c} = @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gbd]
  let gbs_left_{$c} = @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gbs]
  let gbd_right_{$c} = @m.x{$c}.xright.msky130_fd_pr__pfet_01v8[gbd]
  print gch_left_{$c} gch_right_{$c} gbd_left_{$c} gbs_left_{$c} gbd_right_{$c}
end
foreach c ownsw vrefsw
  let gsw_ch_{$c} = @m.x{$c}_switch.xswitch.msky130_fd_pr__pfet_01v8[gds]
  let gsw_j_{$c} = @m.x{$c}_switch.xswitch.msky130_fd_pr__pfet_01v8[gbd]
  print gsw_ch_{$c} gsw_j_{$c}
end
foreach c own ownsw
  let gwell_{$c} = @d.x{$c}.xwell_float.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
  let iwell_{$c} = @d.x{$c}.xwell_float.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]
  print gwell_{$c} iwell_{$c}
end

* In the old layout the left junction lies between the middle node and the
* floating node, in parallel with the left channel.
foreach c own ownsw
  let gleft = gch_left_{$c} + gbd_left_{$c}
  let gright = gch_right_{$c} + gbd_right_{$c}
  let gop_{$c} = gleft * gright / (gleft + gright) + gwell_{$c}
end

* With the wells on vref both drain junctions tie the middle node to vref,
* and the left source junction ties the floating node to vref.
foreach c vref vrefsw
  let gleft = gch_left_{$c}
  let gright = gch_right_{$c} + gbd_right_{$c} + gbd_left_{$c}
  let gop_{$c} = gleft * gright / (gleft + gright) + gbs_left_{$c}
end
let gop_ownsw = gop_ownsw + gsw_ch_ownsw + gsw_j_ownsw
let gop_vrefsw = gop_vrefsw + gsw_ch_vrefsw + gsw_j_vrefsw
print gop_own gop_ownsw gop_vref gop_vrefsw

* small-signal check at the floating operating point
ac lin 1 1e-12 1e-12
foreach c own ownsw vref vrefsw
  let gac_{$c} = real(1 / v(f_{$c}))
  print gac_{$c}
end
.endc
