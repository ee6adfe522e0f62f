/* riage golden test library */
library ("riage_tiny") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.5;
  nom_temperature : 40;
  operating_conditions ("typ") {
    process : 1;
    voltage : 1.5;
    temperature : 40;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "typ";
  lu_table_template ("del_1_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.002, 0.05");
  }
  lu_table_template ("del_1_2_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.004, 0.1");
  }
  cell ("tiny_inv") {
    /* characterised by a test */
    area : 1.25;
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0014;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.03, 0.23", \
                  "0.13, 0.33");
        }
        rise_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.01, 0.26", \
                  "0.135, 0.385");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.02, 0.22", \
                  "0.12, 0.32");
        }
        fall_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.008, 0.258", \
                  "0.133, 0.383");
        }
      }
    }
  }
  cell ("tiny_buf") {
    area : 2.5;
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0014;
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.03, 0.23", \
                  "0.13, 0.33");
        }
        rise_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.01, 0.26", \
                  "0.135, 0.385");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.02, 0.22", \
                  "0.12, 0.32");
        }
        fall_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.008, 0.258", \
                  "0.133, 0.383");
        }
      }
    }
  }
  cell ("tiny_nand2") {
    area : 2.5;
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0014;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0014;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.03, 0.23", \
                  "0.13, 0.33");
        }
        rise_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.01, 0.26", \
                  "0.135, 0.385");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.02, 0.22", \
                  "0.12, 0.32");
        }
        fall_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.008, 0.258", \
                  "0.133, 0.383");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.03, 0.23", \
                  "0.13, 0.33");
        }
        rise_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.01, 0.26", \
                  "0.135, 0.385");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.05");
          values ("0.02, 0.22", \
                  "0.12, 0.32");
        }
        fall_transition ("del_1_2_2_2") {
          index_1 ("0.02, 0.4");
          index_2 ("0.004, 0.1");
          values ("0.008, 0.258", \
                  "0.133, 0.383");
        }
      }
    }
  }
}
