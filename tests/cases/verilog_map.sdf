// Small SDF for the specify mapping tests, laid out as forgedelay sdf writes it
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "wall")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "wall")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT data1 u_iso1/A (0.000050:0.000049:0.000047) (0.000050:0.000049:0.000046))
        (INTERCONNECT sleep_n u_iso1/SLEEP_B (0.000089:0.000088:0.000083) (0.000089:0.000088:0.000083))
        (INTERCONNECT u_iso1/X u_latch/D (0.000093:0.000091:0.000086) (0.000092:0.000090:0.000085))
        (INTERCONNECT sleep_n u_latch/SLEEP_B (0.000422:0.000418:0.000408) (0.000422:0.000418:0.000408))
        (INTERCONNECT u_latch/Q captured (0.000306:0.000306:0.000306) (0.000306:0.000306:0.000306))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1n_1")
    (INSTANCE u_iso1)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.112246:0.147921:0.235894) (0.132094:0.174139:0.262429))
        (COND !A (IOPATH SLEEP_B X (0.122622:0.160835:0.274234) (0.152457:0.228967:0.407662)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    (INSTANCE u_latch)
    (DELAY
      (ABSOLUTE
        (IOPATH D Q (0.120644:0.169410:0.285266) (0.208413:0.300856:0.528261))
        (IOPATH (posedge SLEEP_B) Q (0.166719:0.236951:0.414638) (0.212659:0.313700:0.557134))
      )
    )
    (TIMINGCHECK
      (SETUP (posedge D) (negedge SLEEP_B) (0.000000:0.001444:0.000000))
      (SETUP (negedge D) (negedge SLEEP_B) (0.131889:0.184519:0.337983))
      (HOLD (posedge D) (negedge SLEEP_B) (0.010570:0.011891:0.026921))
      (HOLD (negedge D) (negedge SLEEP_B) (0.000000:0.000000:0.000000))
    )
  )
)
