# widths in um at drive 1; a network lists devices from the output to the rail
unit:
  nfet_width: 0.65
  pfet_width: 1.0
  drain_extent: 0.26

drives: [1, 2, 4]

kinds:
  inv:
    inputs: [A]
    output: Y
    function: "!A"
    pulldown: {series: [A]}
    pullup: {series: [A]}

  nand4:
    inputs: [A, B, C, D]
    output: Y
    function: "!(A&B&C&D)"
    pulldown: {series: [A, B, C, D]}
    pullup: {parallel: [A, B, C, D]}
