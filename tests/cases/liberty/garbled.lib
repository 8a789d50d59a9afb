/* The inverter's cell group closed twice, for the reader's tests. */
library (garbled) {
  time_unit : "1ns";
  cell (culvert_inv_2) {
    area : 9.6768;
    pin (A) {
      direction : input;
    }
    }
  }
}
