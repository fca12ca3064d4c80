(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "three_state_bench")
  (VENDOR "hand-made")
  (PROGRAM "text editor")
  (DIVIDER .)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sg13g2_ebufn_4")
    (INSTANCE u0)
    (DELAY
      (ABSOLUTE
        (IOPATH A Z (0.191:0.291:0.391) (0.192:0.292:0.392))
        (IOPATH (negedge TE_B) Z (0.171:0.271:0.371) (0.172:0.272:0.372))
        (IOPATH (posedge TE_B) Z (0.173:0.273:0.373) (0.174:0.274:0.374))
      )
    )
  )
)
