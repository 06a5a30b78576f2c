library (small) {
  cell (osh_tg) {
    pin (Y) {
      direction : "output";
      three_state : "!CLK";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay) { values ("9, 9", "9, 0.5"); }
        cell_fall (delay) { values ("9, 9", "9, 0.6"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : three_state_enable;
        cell_rise (delay) { values ("9, 9", "9, 0.1"); }
        cell_fall (delay) { values ("9, 9", "9, 0.2"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : three_state_disable;
        cell_rise (delay) { values ("9, 9", "9, 0.3"); }
        cell_fall (delay) { values ("9, 9", "9, 0.4"); }
      }
    }
    pin (A) { direction : "input"; }
    pin (CLK) { direction : "input"; }
    pin (CLKB) { direction : "input"; }
  }
}
