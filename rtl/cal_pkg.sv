`timescale 1ns / 1ps

package cal_pkg;

  // design constants, set once from the cal bench at tt. The replica trips 124.89 cycles after its reset opens and
  // the engine counts N = 129. Counts at two nearby trip times place the latency at 2 edges, 0.08 cycles of start
  // delay and about 1.1 cycles of comparator lag. N0 adds half a cycle to that, and 52.03 capacitor units put the
  // corner at 1.00 MHz.
  localparam int N0_16 = 59;
  localparam int KNOM_16 = 1998;
  localparam int C_MID_16 = 832;

  // count window, 0.5 and about 2 times N_nom, below the 255-cycle timeout
  localparam int N_LO = 64;
  localparam int N_HI = 250;

  localparam int SETTLE_CYCLES = 16;

endpackage
