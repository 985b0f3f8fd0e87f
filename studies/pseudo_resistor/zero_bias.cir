* ZERO-BIAS CONDUCTANCE
* Every node sits at 0 V. The kit's pfet has no terminal to ground, so the
* common level does not change the element, and at 0 V double precision
* still resolves conductances far below 1e-17 S.
.include pairs.cir

vdrive b 0 dc 0 ac 1

vbare1 a_bare1 0 dc 0
xbare1 a_bare1 b pseudo_bare w=0.42 l=1
vbare2 a_bare2 0 dc 0
xbare2 a_bare2 b pseudo_bare w=0.42 l=4
vbare3 a_bare3 0 dc 0
xbare3 a_bare3 b pseudo_bare w=1 l=10

vdrawn1 a_drawn1 0 dc 0
xdrawn1 a_drawn1 b pseudo_drawn w=0.42 l=1
vdrawn2 a_drawn2 0 dc 0
xdrawn2 a_drawn2 b pseudo_drawn w=0.42 l=4
vdrawn3 a_drawn3 0 dc 0
xdrawn3 a_drawn3 b pseudo_drawn w=1 l=10

vsingle1 a_single1 0 dc 0
xsingle1 a_single1 b single_bare w=0.42 l=1
vsingle2 a_single2 0 dc 0
xsingle2 a_single2 b single_drawn w=0.42 l=1

* temperature probe
btemp temp 0 v=temper
rtemp temp 0 1

.control
op
print v(temp)

* device conductances at the operating point
foreach c bare1 bare2 bare3 drawn1 drawn2 drawn3 single1 single2
  let vth_{$c} = @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[vth]
  let gch_{$c} = @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gm] + @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gds]
  let gj_{$c} = @m.x{$c}.xleft.msky130_fd_pr__pfet_01v8[gbd]
  print vth_{$c} gch_{$c} gj_{$c}
end

* series of the two halves
foreach c bare1 bare2 bare3 drawn1 drawn2 drawn3
  let gleft = gch_{$c} + gj_{$c}
  let gright = @m.x{$c}.xright.msky130_fd_pr__pfet_01v8[gm] + @m.x{$c}.xright.msky130_fd_pr__pfet_01v8[gds] + @m.x{$c}.xright.msky130_fd_pr__pfet_01v8[gbd]
  let gop_{$c} = gleft * gright / (gleft + gright)
  print gop_{$c}
end
foreach c single1 single2
  let gop_{$c} = gch_{$c} + gj_{$c}
  print gop_{$c}
end

* small-signal check, read at the grounded end
ac lin 1 1e-12 1e-12
foreach c bare1 bare2 bare3 drawn1 drawn2 drawn3 single1 single2
  let gac_{$c} = real(i(v{$c}))
  print gac_{$c}
end
.endc
