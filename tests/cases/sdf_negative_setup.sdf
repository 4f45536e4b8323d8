// A negative SETUP on u_latch
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "iso_wall")
  (DATE "2026-12-21 03:00:00")
  (VENDOR "forgedelay")
  (PROGRAM "forgedelay sdf")
  (VERSION "1dcad0b")
  (DIVIDER /)
  (VOLTAGE 1.95:1.80:1.60)
  (PROCESS "ff:tt:ss")
  (TEMPERATURE -40:25:-40)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "iso_wall")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT u_sleep_buf/X u_iso0/SLEEP (0.001:0.002:0.003) (0.004:0.005:0.006))
        (INTERCONNECT u_iso2/X out\[0\] (0.007:0.008:0.009))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE u_iso2)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.1:0.15:0.25) (0.09:0.14:0.23))
        (COND A (IOPATH SLEEP X (0.121:0.202:0.303) (0.111:0.212:0.313)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE u_bank\[3\])
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.075) (-0.002:0.001:0.004))  // a lone value fills the whole triple
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    (INSTANCE u_latch)
    (DELAY (ABSOLUTE
        (IOPATH D Q (0.2:0.3:0.5) (0.21:0.31:0.51))
        (IOPATH (posedge SLEEP_B) Q (0.22:0.32:0.52) (0.23:0.33:0.53))))
    (TIMINGCHECK
      (SETUP (posedge D) (negedge SLEEP_B) (0.11:0.22:0.33))
      (SETUP (negedge D) (negedge SLEEP_B) (-0.012:0.23:0.34))
      (HOLD (posedge D) (negedge SLEEP_B) (0:0:0))
      (HOLD (negedge D) (negedge SLEEP_B) (0.013:0.024:0.035)))
  )
)
