`timescale 1ns / 1ps

package cal_pkg;

  // design constants, set once from the cal bench at tt: the replica trips 124.79 cycles after its reset opens,
  // the engine counts N = 128 there, and 52.03 capacitor units put the corner at 1.00 MHz
  localparam int N0_16 = 51;
  localparam int KNOM_16 = 1997;
  localparam int C_MID_16 = 832;

  // count window, 0.5 and about 2 times N_nom, below the 255-cycle timeout
  localparam int N_LO = 64;
  localparam int N_HI = 250;

  localparam int SETTLE_CYCLES = 16;

endpackage
