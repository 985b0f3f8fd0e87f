* 1 MV STEP AT 0.5 V
* The earlier quick check, kept at the simulator's default tolerances.
.include pairs.cir

vbare_a a_bare 0 dc 0.5
vbare_b b_bare 0 dc 0.501
xbare a_bare b_bare pseudo_bare w=0.42 l=1

vdrawn_a a_drawn 0 dc 0.5
vdrawn_b b_drawn 0 dc 0.501
xdrawn a_drawn b_drawn pseudo_drawn w=0.42 l=1

.control
op
foreach c bare drawn
  let ia_{$c} = i(v{$c}_a)
  let ib_{$c} = -i(v{$c}_b)
  let mid_{$c} = v(x{$c}.mid) - 0.5005
  print ia_{$c} ib_{$c} mid_{$c}
end
.endc
