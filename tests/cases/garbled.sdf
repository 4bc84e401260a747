// Garbled on purpose: the SDF that fanload.sta.sdf writes for BUFFER and INVERTER of
// tests/test_sdf.py, with u2's fall delay written as a word.
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "chain")
  (VENDOR "fanload")
  (PROGRAM "fanload")
  (VERSION "1")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.118276431) (0.134519872))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_1")
    (INSTANCE u2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (-0.007312) (fast))
      )
    )
  )
)
