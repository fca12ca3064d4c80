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
        (IOPATH TE_B Z (0.141:0.241:0.341) (0.142:0.242:0.342) (0.143:0.243:0.343) (0.144:0.244:0.344) (0.145:0.245:0.345) (0.146:0.246:0.346))
      )
    )
  )
)
