# Miller buffer: requirements for its design

The Miller buffer is a two-stage OTA in unity gain that follows the bandpass amplifier's output into the input of a SAR ADC. It is not designed yet. These requirements come from the second review of the plan and hold when the buffer is started, beside the input range and the phase margin that the plan already names.

## Input range follows the amplifier's vref

The amplifier's output swings 0.25 V either side of vref, and vref is set by the amplifier's headroom, not by the buffer. With sink degeneration of about 73 kOhm, which the noise budget needs, vref moves to about 0.6 to 0.65 V, so the buffer must follow up to 0.85 to 0.9 V. A fixed range of 0.25 to 0.75 V would pass its row and still clip the amplifier's peaks.

- vref and its tolerance become a key of the specification file that both blocks read.
- The buffer's input-range limits are the sized amplifier's vref plus and minus 0.25 V, over vref's tolerance, and are set from the sizes before the row is locked.

The open item is mbuf_sky130:spec:input_range.

## Settling into the sampling capacitor

The buffer's task is to settle the ADC's sampling capacitor within the tracking time. Phase margin alone does not say that it does. A buffer of 20 kHz unity-gain bandwidth leaves 53% of a step after 5 us of tracking.

- The ADC's sample rate, tracking time and resolution are stated in the buffer's specification, so that both sides design to one figure.
- A transient row switches the 2 pF sampling capacitor in through 1 kOhm, precharged to either end of the input range, and measures the error left at the end of the tracking time against a limit that follows from the ADC's resolution, at every corner.

The open item is mbuf_sky130:spec:settling.
