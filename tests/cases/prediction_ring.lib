/* Ring prediction case: straight tables whose period is worked out in tests/test_prediction.py */
library (prediction_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (cot_maj3_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (C_N) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.107, 0.205", \
                  "0.202, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.043, 0.19", \
                  "0.043, 0.19");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("9, 9", \
                  "9, 9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("9, 9", \
                  "9, 9");
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.207, 0.305", \
                  "0.302, 0.4");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.043, 0.19", \
                  "0.043, 0.19");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("9, 9", \
                  "9, 9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("9, 9", \
                  "9, 9");
        }
      }
    }
  }
  cell (cot_buf_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (cot_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
  }
  cell (cot_tie) {
  }
}
