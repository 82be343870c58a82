`timescale 1ns / 1ps

package cal_pkg;

  // design constants, set once from the cal bench at tt. The replica trips 125.04 cycles after its reset opens and
  // the engine counts N = 129, which two counts at nearby trip times place at a latency of 2 edges, 0.08 cycles of
  // start delay and about 1 cycle of comparator lag. N0 adds half a cycle to that, and 52.03 capacitor units put
  // the corner at 1.00 MHz.
  localparam int N0_16 = 57;
  localparam int KNOM_16 = 2001;
  localparam int C_MID_16 = 832;

  // count window, 0.5 and about 2 times N_nom, below the 255-cycle timeout
  localparam int N_LO = 64;
  localparam int N_HI = 250;

  localparam int SETTLE_CYCLES = 16;

endpackage
