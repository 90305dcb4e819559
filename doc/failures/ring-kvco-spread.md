# Ring gain spread over corners

Near 0.85 V, in the band nearest 1.2 GHz, the ring gain is 1.03 f per volt at tt (band 8), 0.61 at ss (band 5) and 1.59 at ff (band 13), from schematic runs at vctrl 0.825 and 0.875 V. The aim was about 0.8 at every corner.

The vctrl part of the starving current goes through a low Vt nfet with 3.5 um of res_high_po_0p35 as degeneration. At ff (-40 C) that nfet's threshold is higher, so the current rises more steeply above 0.5 V, and at ss (125 C) the pfet diode and the starving devices leave less headroom, so the curve flattens above 0.85 V. The pump trim (DR6) absorbs a gain spread of this size, so this is recorded and not fixed.

After the fixed load was added (ring-band0-speed.md), the band nearest 1.2 GHz at 0.85 V is band 6 at tt, band 3 at ss and band 12 at ff. The gain there is 1.26, 0.71 and 1.90 GHz per volt (1.01, 0.59 and 1.60 f per volt), from the same kind of runs, so the spread is unchanged. At tt band 6 reaches 1.2 GHz at vctrl 0.82 V.
