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
        (IOPATH TE_B Z (0.151:0.251:0.351) (0.152:0.252:0.352))
      )
    )
  )
)
