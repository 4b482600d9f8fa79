/* A Liberty cut to what scripts/hand_pincap.py reads, for its test: ringend
   pin S0 at 119 aF, the figure of build/lib/bexlay_tt.lib on this kit. */
library (bexlay_tt) {
  capacitive_load_unit (1, pf);
  cell (ringend) {
    area : 14.5152;
    pin (BIAS) {
      direction : input;
      capacitance : 0.000091;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VCC;
      capacitance : 0.000152;
    }
  }
}
