# device pairs and the corners each is characterised at
svt:
  nfet: {device: nfet_01v8, length: 0.15}
  pfet: {device: pfet_01v8, length: 0.15}
  corners: [tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95]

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
