* Threshold DAC's output, as the benches drive the VTH pin (design review R11).
* The system sets VTH = VREP - dV with an on-chip resistor-string DAC hung
* from a buffered VREP: 64 taps of 625 ohm (40 kohm of res_high_po, 1 mV a
* step at 25 uA). A string's Thevenin resistance peaks at a quarter of the
* string, 10 kohm at mid-code, so the benches take rdac = 10 kohm (the tap
* switch's few hundred ohms are in the margin). At the pin, cdac = 4 pF of
* MIM (about 2000 um2): its pole at 4 MHz keeps the string's noise at
* kT/C = 32 uV rms (27 C), and VTH settles to 0.1% in 7 tau = 0.28 us,
* inside the wake-up budget. The discriminator's kickback into VTH and the
* threshold's settling therefore appear in every figure.
* A deck drives node vthd with the ideal VREP - dV and then writes
*   rdac vthd VTH {rdac}
*   cdac VTH 0 {cdac}
.param rdac=10k cdac=4p
