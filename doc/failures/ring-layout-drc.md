# Ring layout: MIM spacing and P-side gate contacts

The first GDS from layout/ring.tcl had 24 errors in Magic's full rules (drc(full)) of two kinds.

- capm.11: a MIM capacitor must stand 1.34 um from metal 3 that is not its own bottom plate. The bank's capacitors
  were 0.84 um apart (the capm to capm spacing), so each one was 0.7 um from its neighbour's plate. The capacitors now
  stand 1.48 um apart, and a stage is 12.6 um wide.
- licon.9 with psdm.5a: a poly contact must stand 0.235 um from P diffusion. The gate bars began 0.13 um from the
  diffusion, which put the contact of a pad in the bar's middle (the PMOS tails) 0.21 um from it. Every bar now
  begins 0.17 um from its diffusion.
