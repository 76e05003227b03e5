/* Small Liberty for the leakage tests */
library (tiny) {
  leakage_power_unit : "1nW";
  nom_voltage : 0.5;
  default_cell_leakage_power : 1000;
  cell ("sg13g2_inv_1") {
    area : 1;
    cell_leakage_power : 1.0;
    leakage_power () {
      value : 99;
      when : "A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (sg13g2_and2_1) {
    cell_leakage_power : 3.0; /* two inputs */
    pin (X) {
      direction : output;
      function : "(A&B)";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    cell_leakage_power : 5;
  }
  cell (sg13g2_fill_1) {
    area : 1;
  }
}
