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

# Ports only below: these cells are not characterised yet, and stand on
# signoff/pending until their arcs are written here.

sky130_fd_sc_hd__lpflow_inputiso1n_1 {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {
        A       {direction input}
        SLEEP_B {direction input}
        X       {direction output}
    }
}

sky130_fd_sc_hd__lpflow_clkbufkapwr_2 {
    pg_pins {
        KAPWR {pg_type backup_power voltage_name KAPWR related_bias_pin VPB}
        VPWR  {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND  {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB   {pg_type nwell voltage_name VPB}
        VNB   {pg_type pwell voltage_name VNB}
    }
    pins {
        A {direction input}
        X {direction output}
    }
}

sky130_fd_sc_hd__lpflow_inputisolatch_1 {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {
        D       {direction input}
        SLEEP_B {direction input}
        Q       {direction output}
    }
}

sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {
    pg_pins {
        LOWLVPWR {pg_type primary_power voltage_name LOWLVPWR}
        VPWR     {pg_type primary_power voltage_name VPWR related_bias_pin VPB}
        VGND     {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB      {pg_type nwell voltage_name VPB}
        VNB      {pg_type pwell voltage_name VNB}
    }
    pins {
        A {direction input}
        X {direction output}
    }
}
