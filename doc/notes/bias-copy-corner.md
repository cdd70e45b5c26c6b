# Copy into Vctrl across the process corners

## 1 Failure

The copy into Vctrl takes a proportional-to-temperature part so that it rises 0.1 % per kelvin. The design bench bench/design/bias.sp gives the figures below with Vctrl held at 0.8 V. The slope holds at every corner, but the total at 27 °C moves by -4.6 % at ss and +5.2 % at ff, against ±3 %.

| Corner | -40 °C | 27 °C | 85 °C | n at 27 °C | Slope |
|---|---|---|---|---|---|
| tt, res typ | 507.6 µA | 543.6 µA | 575.4 µA | 1.450 | 0.100 % per K |
| ss, res wcs | 485.1 µA | 518.7 µA | 548.6 µA | 1.383 | 0.098 % per K |
| ff, res bcs | 533.0 µA | 571.7 µA | 605.5 µA | 1.525 | 0.101 % per K |

## 2 Cause

The part is the gate-source difference of MQ1 and MQ2 at a current ratio, across RQ, so it scales as 1/RQ. The rppd corners move RQ by ±10 %, and with its tempco of 170 ppm per kelvin a resistor-defined part of any size moves the total by about 3.2 % for each 0.1 % per kelvin of slope that it gives, whatever the current ratio or the inversion level. Scratch runs with MQ1 and MQ2 from weak into strong inversion and with a resistor across the diode gave the same ratio or a worse one. The MOS corner adds about 1 % in the same direction, because the copy MC sees less drain voltage than its diode MR.

## 3 Fix

No resistor of the kit avoids it, so the share is traded against the corner spread. The part is now about a quarter of the copy (MCT beside the flat MC) and the whole copy rises about 0.07 % per kelvin. The copy bench of the drawn block (bench/bias_copy.sp) gives 1.459 at tt and 27 °C, 1.327 at ss_cold and -40 °C, and 1.546 at ff_hot and 85 °C, on the extracted layout, where the temperature and the resistor corner move it together. The remaining hot droop at tt and the corner spread of the amplitude are recorded in the design note on the amplitude window.

## 4 Summing node

The part still makes a quarter of the copy. MQD, MQ1, MQ2 and MQF are now half the size, with RQ at 8 kohm, and MCT, equal to MQD, feeds the copy diode MND beside the flat MCF. The held replica current rises by 7.4 % from -40 °C to 85 °C at tt and 1.08 V (1.449 to 1.557) in the copy bench on the schematic.
