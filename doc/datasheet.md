# delmash datasheet

delmash generates 0.6 to 1.2 GHz from a 100 MHz reference on SKY130. The ring oscillator runs at the output
frequency and is retuned in 16 capacitor bands. A charge pump with a 6-bit current DAC sets the loop gain for each
band, and a TSPC flip-flop clocked by the ring retimes the divider output before the detector. This release contains
the analog core as transistors and the MASH 1-1 modulator as RTL. The sequencer, the register block and the loop
model are not built yet, so you drive the band, pump code and modulus bits of the core directly.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdda | 1.8 V, plus or minus 5 % |
| Temperature | -40 to 125 C |
| Reference | 100 MHz, 0.4 to 1.8 Vpp, sine or square, AC-coupled inside |
| Output | 0.6 to 1.2 GHz into 500 fF, from sky130_fd_sc_hd__clkbuf_16 |
| Word | 6.0 to 12.0 (modulus 5 to 14 with the MASH) |

## Ports of the analog core

The subcircuit `delmash_core` in `circuits/delmash.spice` has these ports.

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | Analog supply and ground |
| ref_in | in | Reference input |
| clk_out | out | Output clock |
| fb | out | Retimed divider output, the logic's clk_div |
| pfd_en | in | Detector enable; low holds both pump switches off |
| b0 to b3 | in | Ring band, a 1 adds bank capacitance; band 0 is fastest |
| icp0 to icp5 | in | Pump code, 0.5 uA a unit, nominal 14 |
| m0 to m3 | in | Divider modulus, 4 to 15 |
| force_en | in | Turns on the forcing ladder |
| s055, s075, s085, s095, s115 | in | One-hot tap of the forcing ladder onto vctrl and C1 |

## Results

Each figure comes from the schematic netlists with estimated wire loads. No block is drawn yet, so no figure comes
from an extracted layout. The run that made each figure is named beside it.

DATASHEET_TABLE

## Area

No block is drawn, so the area is not measured. The MIM capacitors of the schematics add up to about
12,000 um2 (sizes read from the netlists), of which the loop filter's C1 is 9,900 um2.

## What was run and what was not

RUN_NOTES
