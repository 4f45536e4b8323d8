# forgedelay cell list
#
# This file is data, read as one Tcl dict and never sourced. Lines that start
# with # are dropped before it is read. Pin and pg_pin names must equal the
# kit's CDL and Verilog ports, which `forgedelay netlist` confirms.

sky130_fd_sc_hd__lpflow_inputiso0p_1 {
    attributes {is_isolation_cell true}
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {
        A {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_data_pin true}
        }
        SLEEP {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_enable_pin true}
        }
        X {
            direction output related_power_pin VPWR related_ground_pin VGND
            function "(A&!SLEEP)" power_down_function "(!VPWR+VGND)"
        }
    }
    arcs {
        {related A pin X sense positive_unate type combinational class combinational side {SLEEP 0}}
        {related SLEEP pin X sense negative_unate type combinational class clamp side {A 1} when A sdf_cond A}
    }
}

sky130_fd_sc_hd__lpflow_isobufsrc_8 {
    attributes {is_isolation_cell true}
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {
        A {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_data_pin true}
        }
        SLEEP {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_enable_pin true}
        }
        X {
            direction output related_power_pin VPWR related_ground_pin VGND
            function "(A&!SLEEP)" power_down_function "(!VPWR+VGND)"
        }
    }
    arcs {
        {related A pin X sense positive_unate type combinational class combinational side {SLEEP 0}}
        {related SLEEP pin X sense negative_unate type combinational class clamp side {A 1} when A sdf_cond A}
    }
}

sky130_fd_sc_hd__lpflow_inputiso1n_1 {
    attributes {is_isolation_cell true}
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {
        A {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_data_pin true}
        }
        SLEEP_B {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_enable_pin true}
        }
        X {
            direction output related_power_pin VPWR related_ground_pin VGND
            function "(A|!SLEEP_B)" power_down_function "(!VPWR+VGND)"
        }
    }
    arcs {
        {related A pin X sense positive_unate type combinational class combinational side {SLEEP_B 1}}
        {related SLEEP_B pin X sense negative_unate type combinational class clamp side {A 0} when !A sdf_cond !A}
    }
}

# Every device of the buffer sits on KAPWR, and VPWR reaches no device
sky130_fd_sc_hd__lpflow_clkbufkapwr_2 {
    attributes {always_on true}
    pg_pins {
        KAPWR {pg_type backup_power voltage_name KAPWR}
        VPWR  {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND  {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB   {pg_type nwell voltage_name VPB}
        VNB   {pg_type pwell voltage_name VNB}
    }
    pins {
        A {direction input related_power_pin KAPWR related_ground_pin VGND}
        X {
            direction output related_power_pin KAPWR related_ground_pin VGND
            function "(A)" power_down_function "(!KAPWR+VGND)"
        }
    }
    arcs {
        {related A pin X sense positive_unate type combinational class always_on_buffer side {}}
    }
}

# The input stage and its isolated well sit on LOWLVPWR, the output on VPWR
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {
    bistable true
    attributes {
        is_level_shifter true level_shifter_type LH
        input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}
    }
    pg_pins {
        LOWLVPWR {pg_type primary_power voltage_name LOWLVPWR}
        VPWR     {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND     {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB      {pg_type nwell voltage_name VPB}
        VNB      {pg_type pwell voltage_name VNB}
    }
    pins {
        A {
            direction input related_power_pin LOWLVPWR related_ground_pin VGND
            attributes {input_signal_level LOWLVPWR level_shifter_data_pin true}
        }
        X {
            direction output related_power_pin VPWR related_ground_pin VGND
            function "(A)" power_down_function "(!LOWLVPWR+!VPWR+VGND)"
        }
    }
    arcs {
        {related A pin X sense positive_unate type combinational class level_shift side {}}
    }
}

# The latch is open while SLEEP_B is high and holds IQ while it is low
sky130_fd_sc_hd__lpflow_inputisolatch_1 {
    attributes {is_isolation_cell true}
    latch {names {IQ IQ_N} data_in D enable SLEEP_B}
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {
        D {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {isolation_cell_data_pin true}
        }
        SLEEP_B {
            direction input related_power_pin VPWR related_ground_pin VGND
            attributes {clock true isolation_cell_enable_pin true}
        }
        Q {
            direction output related_power_pin VPWR related_ground_pin VGND
            function "IQ" power_down_function "(!VPWR+VGND)"
        }
    }
    arcs {
        {related D pin Q sense positive_unate type combinational class latch_data side {SLEEP_B 1}}
        {related SLEEP_B pin Q sense non_unate type rising_edge class latch_enable side {}}
    }
    constraints {
        {pin D related SLEEP_B type setup_falling class setup}
        {pin D related SLEEP_B type hold_falling class hold}
        {pin SLEEP_B related SLEEP_B type min_pulse_width class pulse_width related_output_pin Q}
    }
}
