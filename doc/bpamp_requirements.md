# Bandpass amplifier: requirements beyond the locked rows

The locked rows judge the amplifier at a solved operating point. The requirements below come from the second review of the plan and from our pseudo-resistor study, and hold when the amplifier's netlist and benches are written.

## Power-up and overload recovery

Without a reset, only the pseudo-resistors set the DC level of the floating nodes. In the kit's model their conductance falls steeply with cooling. With the diffusion that one finger carries, a pair of pfet_01v8 rises 1.3e7 times in resistance from 85 C to -40 C, so an element sized for a few hertz at 85 C has a time constant with C2 of days at -40 C (the study "Pseudo-resistor leakage over temperature"). After power-up, or after an input step that clips the output, the floating nodes can then take far longer to settle than any user would accept, while every AC, noise and operating-point row passes.

- The amplifier gets a reset input that shorts both pseudo-resistors for a set time, or an equivalent way to set the floating nodes, and its pins say so.
- A transient bench starts from unsolved initial conditions (power-up) and from an overload step, at -40 C, and measures the time for the output to come within its row's limit of vref. It runs with gmin well below the pseudo-resistor's conductance, as the default 1 pS alone reads as 0.6 Hz across one C2 unit.
- f_low is also reported at -40 C with that gmin, not only at the corners' default.

The SKY130 amplifier of 07cdbd0 meets the first two. Its reset closes a pfet switch across each pseudo-resistor, and the recovery bench starts from uncharged capacitors (uic) at every corner, the two at -40 C included, at gmin 1e-22 S. It reads the output's offset 1 ms after reset falls, the figure of the locked recovery rows, rather than the time to settle, and meets those rows with at most 0.26 mV. The third holds only in part. Below 0 C no operating point converges at that gmin, so the ac bench there runs at gmin 1e-14 S with stand-in conductances for the reset's state, and its f_low at -40 C is theirs (0.10 and 0.14 Hz), not the chain's. The chain's own lower corner at -40 C is the prediction in sizing.txt (1.3e-6 Hz at ss_cold, 1.4e-5 Hz at ff_cold). The crossing study ran the recovery bench on the extraction at all 405 crossings of process, supply, temperature, res and cap, the 135 at -40 C included, and read at most 0.44 mV (design note "SKY130 amplifier: crossings and mismatch on the extraction", from the runs of a2390c5).

## Diffusion areas in every netlist

Without ad, as, pd and ps, ngspice gives each junction of the kit's transistors a fixed saturation current that does not change with temperature. The study found that this alone holds a pseudo-resistor near 6e12 ohm at every temperature. The netlist writer therefore gives every transistor its diffusion areas and perimeters, from the finger layout that the layout scripts draw, and the benches that judge f_low or recovery use them. The schematics of the first cells carry W, L and the finger count only, which is enough for LVS.
