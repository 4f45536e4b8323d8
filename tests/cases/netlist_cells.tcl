# Cell list for the netlist converter tests

case_inv {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} X {direction output}}
}

case_vport {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} X {direction output}}
}

case_listport {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} B {direction input} X {direction output}}
}

case_direction {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} X {direction output}}
}

case_nomodule {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} X {direction output}}
}

case_nocdl {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} X {direction output}}
}

case_pininfo {
    pg_pins {
        VPWR {pg_type primary_power voltage_name VPWR}
        VGND {pg_type primary_ground voltage_name VGND}
        VPB  {pg_type nwell voltage_name VPB}
        VNB  {pg_type pwell voltage_name VNB}
    }
    pins {A {direction input} X {direction output}}
}
