(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "wire_path")
  (VENDOR "ibdel")
  (PROGRAM "ibdel paths")
  (VERSION "0.1.0, library run 55ff618ae0b7")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "wire_path")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT in u1/A (0.000023:0.000023:0.000023) (0.000023:0.000023:0.000023))
        (INTERCONNECT u1/X u2/A (0.001773:0.001773:0.001773) (0.001773:0.001773:0.001773))
        (INTERCONNECT u2/X out (0.000023:0.000023:0.000023) (0.000023:0.000023:0.000023))
      )
    )
  )
  (CELL
    (CELLTYPE "ibdel_svt__buf_1")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.146582:0.146582:0.146582) (0.120825:0.120825:0.120825))
      )
    )
  )
  (CELL
    (CELLTYPE "ibdel_svt__buf_1")
    (INSTANCE u2)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.083559:0.083559:0.083559) (0.079612:0.079612:0.079612))
      )
    )
  )
)
