library (osh_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (osh_ce2) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          values ( \
            "0.0353259, 0.168043, \
