// Hand-written Icarus copy of the pair netlist's SDF, with fields named as from the Liberty of ff_n40C_1v95, tt_025C_1v80, ss_n40C_1v60
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "pair")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "pair")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT a u_first/A (0.001:0.002:0.003) (0.004:0.005:0.006))
        (INTERCONNECT sleep u_first/SLEEP (0.007:0.008:0.009) (0.010:0.011:0.012))
        (INTERCONNECT u_first/X u_second/A (0.013:0.014:0.015) (0.016:0.017:0.018))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE u_first)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.120:0.150:0.230) (0.140:0.170:0.260))
        (IOPATH SLEEP X (0.160:0.220:0.390) (0.110:0.180:0.330))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
    (INSTANCE u_second)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.300:0.350:0.420) (0.250:0.310:0.370))
      )
    )
  )
)
