`timescale 1ns / 1ps

package cal_pkg;

  // design constants, set once from the cal bench at tt on the extracted RC array. The replica's summing nodes
  // balance 123.61 cycles after its reset opens, the comparator decides on the next clock edge and the engine counts
  // N = 126. N0 is the 2 edges of synchroniser and count, the 0.08 cycle from the clock edge to the opening of the
  // reset, and half a cycle for the mean wait for the deciding edge. 49.88 capacitor units put the corner at 1.00 MHz
  // (AC at codes 13 to 17).
  localparam int N0_16 = 41;
  localparam int KNOM_16 = 1978;
  localparam int C_MID_16 = 798;

  // count window, 0.5 and about 2 times N_nom, below the 255-cycle timeout
  localparam int N_LO = 64;
  localparam int N_HI = 250;

  localparam int SETTLE_CYCLES = 16;

endpackage
