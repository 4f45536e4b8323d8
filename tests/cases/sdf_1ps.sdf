// The 1ns case with every value written in ps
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
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "iso_wall")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT u_sleep_buf/X u_iso0/SLEEP (1:2:3) (4:5:6))
        (INTERCONNECT u_iso2/X out\[0\] (7:8:9))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE u_iso2)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (100:150:250) (90:140:230))
        (COND A (IOPATH SLEEP X (121:202:303) (111:212:313)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE u_bank\[3\])
    (DELAY
      (ABSOLUTE
        (IOPATH A X (75) (-2:1:4))  // a lone value fills the whole triple
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    (INSTANCE u_latch)
    (DELAY (ABSOLUTE
        (IOPATH D Q (200:300:500) (210:310:510))
        (IOPATH (posedge SLEEP_B) Q (220:320:520) (230:330:530))))
    (TIMINGCHECK
      (SETUP (posedge D) (negedge SLEEP_B) (110:220:330))
      (SETUP (negedge D) (negedge SLEEP_B) (120:230:340))
      (HOLD (posedge D) (negedge SLEEP_B) (0:0:0))
      (HOLD (negedge D) (negedge SLEEP_B) (13:24:35)))
  )
)
