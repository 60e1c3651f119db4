# widths in um at drive 1; drives 2 and 4 multiply every width
# a stage is a restoring gate (pulldown and pullup networks, listed from the output to the rail)
# or a pass stage (an nfet and a pfet between two nets); series devices are widened by their stack height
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
    stages:
      - {output: Y, pulldown: A, pullup: A}

  buf:
    inputs: [A]
    output: X
    function: "A"
    stages:
      - {output: n1, pulldown: A, pullup: A}
      - {output: X, pulldown: n1, pullup: n1}

  nand2:
    inputs: [A, B]
    output: Y
    function: "!(A&B)"
    stages:
      - {output: Y, pulldown: {series: [A, B]}, pullup: {parallel: [A, B]}}

  nor2:
    inputs: [A, B]
    output: Y
    function: "!(A|B)"
    stages:
      - {output: Y, pulldown: {parallel: [A, B]}, pullup: {series: [A, B]}}

  nand4:
    inputs: [A, B, C, D]
    output: Y
    function: "!(A&B&C&D)"
    stages:
      - {output: Y, pulldown: {series: [A, B, C, D]}, pullup: {parallel: [A, B, C, D]}}

  nor3:
    inputs: [A, B, C]
    output: Y
    function: "!(A|B|C)"
    stages:
      - {output: Y, pulldown: {parallel: [A, B, C]}, pullup: {series: [A, B, C]}}

  # a nor2 into an aoi21, as in the hd xor2
  xor2:
    inputs: [A, B]
    output: X
    function: "A^B"
    stages:
      - {output: n1, pulldown: {parallel: [A, B]}, pullup: {series: [A, B]}}
      - {output: X, pulldown: {parallel: [{series: [A, B]}, n1]}, pullup: {series: [n1, {parallel: [A, B]}]}}

  # the input buffer makes A a gate input, so the table holds the pass resistance and the buffer's own
  tgate:
    inputs: [A, EN]
    output: Z
    function: "A"
    three_state: "!EN"
    class: pass
    grid: inv
    stages:
      - {output: n1, pulldown: A, pullup: A}
      - {output: n2, pulldown: n1, pullup: n1}
      - {output: enb, pulldown: EN, pullup: EN}
      - {pass: {from: n2, to: Z, nfet: EN, pfet: enb}}

  # a buffer into N enabled pass stages, named tglineN
  tgline:
    inputs: [A]
    output: X
    function: "A"
    class: pass
    grid: inv
    lengths: [1, 2, 3, 4]
    stages:
      - {output: n1, pulldown: A, pullup: A}
      - {output: n2, pulldown: n1, pullup: n1}
      - {pass: {from: n2, to: X, nfet: VPWR, pfet: VGND}}
