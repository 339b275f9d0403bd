/* pin test case library */
library ("case_tt") {
    delay_model : "table_lookup";
    cell ("case_nand2_1") {
        area : 3.2844;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
        }
    }
    cell ("case_ebuf_1") {
        area : 3.2844;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        statetable ("A TE_B", "IQ") {
            table : "L L : - : L, H L : - : H, - H : - : N";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
        }
    }
}
