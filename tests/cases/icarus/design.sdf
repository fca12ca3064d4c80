(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "icarus_case")
  (VENDOR "hand-made")
  (PROGRAM "text editor")
  (DIVIDER .)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sg13g2_nand2_1")
    (INSTANCE u0)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (0.061:0.072:0.085) (0.047:0.056:0.066))
        (IOPATH B Y (0.064:0.075:0.089) (0.049:0.058:0.069))
      )
    )
  )
  (CELL
    (CELLTYPE "sg13g2_xnor2_1")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge A) Y (0.102:0.118:0.137) (0.081:0.094:0.109))
        (IOPATH (negedge A) Y (0.093:0.108:0.126) (0.074:0.086:0.101))
        (IOPATH (posedge B) Y (0.111:0.129:0.149) (0.077:0.090:0.105))
        (IOPATH (negedge B) Y (0.097:0.113:0.131) (0.069:0.081:0.095))
      )
    )
  )
)
