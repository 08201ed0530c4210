library (two_cells) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.20;
  cell ("cell_a") {
    area : 1;
    cell_leakage_power : 600;
  }
  cell ("cell_b") {
    area : 2;
    cell_leakage_power : 2400;
  }
  cell ("cell_c") {
    area : 3;
  }
}
