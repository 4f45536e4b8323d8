(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "sta_wall")
  (VENDOR "forgedelay")
  (PROGRAM "hand")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "sta_wall")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT clk u_buf/A (0.001:0.002:0.003) (0.004:0.005:0.006))
        (INTERCONNECT d u_shift/A (0.007:0.008:0.009) (0.010:0.011:0.012))
        (INTERCONNECT a u_iso/A (0.013:0.014:0.015) (0.016:0.017:0.018))
        (INTERCONNECT u_buf/X u_latch/SLEEP_B (0.019:0.020:0.021) (0.022:0.023:0.024))
        (INTERCONNECT u_buf/X u_iso/SLEEP (0.025:0.026:0.027) (0.028:0.029:0.030))
        (INTERCONNECT u_shift/X u_latch/D (0.031:0.032:0.033) (0.034:0.035:0.036))
        (INTERCONNECT u_latch/Q q (0.037:0.038:0.039) (0.040:0.041:0.042))
        (INTERCONNECT u_iso/X x (0.043:0.044:0.045) (0.046:0.047:0.048))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    (INSTANCE u_buf)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.101:0.102:0.103) (0.104:0.105:0.106))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
    (INSTANCE u_shift)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.201:0.202:0.203) (0.204:0.205:0.206))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE u_iso)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.301:0.302:0.303) (0.304:0.305:0.306))
        (COND A (IOPATH SLEEP X (0.307:0.308:0.309) (0.310:0.311:0.312)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    (INSTANCE u_latch)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge SLEEP_B) Q (0.401:0.402:0.403) (0.404:0.405:0.406))
        (IOPATH D Q (0.407:0.408:0.409) (0.410:0.411:0.412))
      )
    )
    (TIMINGCHECK
      (SETUP (posedge D) (negedge SLEEP_B) (0.111:0.222:0.333))
      (SETUP (negedge D) (negedge SLEEP_B) (0.121:0.232:0.343))
      (HOLD (posedge D) (negedge SLEEP_B) (0.444:0.555:0.666))
      (HOLD (negedge D) (negedge SLEEP_B) (0.454:0.565:0.676))
      (WIDTH (posedge SLEEP_B) (0.501:0.602:0.703))
    )
  )
)
