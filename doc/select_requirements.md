# Gain and bandwidth selection: requirements for its design

Use case 5 adds a C2 bank that selects the gain and a 3-bit bias DAC that selects the upper corner, loaded through a serial register of five bits. It is not designed yet. These requirements come from the second review of the plan.

## Control register

If the shift stages drove the switches and the DAC directly, the amplifier would run on a mix of old and new bits for four clocks of every load, and on random bits after power-up. The user expects one clean change and a known start.

- The pins, the bit order and the code table are defined in the block's port table, and the default code is the use case 1 amplifier.
- The shift register feeds a holding latch, which a load pin updates in one step, and a reset sets the latch to the default code.
- The co-simulation bench checks the state after power-up and reset, and checks that the latch outputs do not move while a code is shifted in.

The open item is arbuno:select:gain_steps:register.

## Output swing at every bias code

The DAC scales the tail, the sinks and the cascode biases together, so the drop across fixed sink degeneration scales with the code. At twice the default current it is about 0.30 V, and the output clips about 0.1 V below vref on its low swing, while vout at rest still sits where the stack works.

- The sink stack and vref are sized for the highest bias code, or the degeneration is switched with the code so that its drop stays fixed.
- The THD bench at 0.5 Vpp runs at every bias code over the corners, not only at the default code.

The open item is arbuno:select:corners:swing.
