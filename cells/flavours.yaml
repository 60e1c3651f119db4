# device pairs and the corners each is characterised at
svt:
  nfet: {device: nfet_01v8, length: 0.15}
  pfet: {device: pfet_01v8, length: 0.15}
  corners: [tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95]
  # ngspice 45 stops at the start of the input ramp of one nested lattice node, on both pins
  unmeasured:
    ss_100C_1v60:
      nor2_2: time step too small at the start of the rise of A and of B at a slew of 0.909 ns into 1.28 fF

lvt:
  nfet: {device: nfet_01v8_lvt, length: 0.15}
  pfet: {device: pfet_01v8_lvt, length: 0.35}
  corners: [tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95]

hvt:
  nfet: {device: nfet_01v8, length: 0.15}
  pfet: {device: pfet_01v8_hvt, length: 0.15}
  corners: [tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95]

g5v0d10v5:
  nfet: {device: nfet_g5v0d10v5, length: 0.5}
  pfet: {device: pfet_g5v0d10v5, length: 0.5}
  corners: [tt_025C_3v30, ss_100C_3v00, ff_n40C_5v50]
  # near-step ramps of 1 to 3 ps stop ngspice on the nor2, nor3 and nand4 stacks at 5.5 V, and at 3.3 V on nor2_2,
  # nor2_4 and nor3_2, where a 10 ps ramp (a 6 ps slew) runs
  near_step_slew: 0.006
  # kinds that ngspice 45 cannot simulate at this corner with the kit's models; fast edges at 5.5 V and -40 C
  # either stop with a time step too small or make no progress, so they are left out and listed in signoff/pending
  unmeasured:
    ff_n40C_5v50:
      nor2_2: time step too small on the rise of A at a slew of 10 ps into 0.5 fF
      nor2_4: no progress on the near-step rise of A at 0.5 fF
      nor3_2: time step too small on a rise at a slew of 10 ps into 0.5 fF
      nor3_4: no progress on the rise of B at a slew of 10 ps into 0.5 fF
      xor2_2: time step too small on a rise at a slew of 10 ps into 0.5 fF
      xor2_4: no progress on the rise of A at a slew of 10 ps into 0.5 fF
