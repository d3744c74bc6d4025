// -----------------------------------------------------------------------------
// makneuron_params.svh  straight-table test parameters
// -----------------------------------------------------------------------------

// A 1 us delay and a 0.3 us wake, so every window is 100 exp(-1.46 / 0.3) %
// off its table value at the typical sample, 2.46 us after EN, and the
// slowest settles to 1 mV at 1 us + 0.3 us ln(1 V / 1 mV). The set is
// sampled as the typical corner.

localparam string CORNER          = "tt";
localparam real   VDD_CHAR        = 1.8;
localparam real   TEMP_CHAR       = 27;
localparam int    TABLE_LAST      = 40;
localparam real   TABLE_STEP      = 5.000000e-08;
localparam real   VO_MID          = 7.750000e-01;
localparam real   FOLLOWER_OFFSET = 0.000000e+00;
localparam real   FOLLOWER_GAIN   = 1.000000e+00;
localparam real   ROUT            = 0.000000e+00;
localparam real   RLOAD_CHAR      = 1.000000e+05;
localparam real   I_MID           = 1.100000e-06;
localparam real   WAKE_DELAY_ZERO = 1.000000e-06;
localparam real   WAKE_TAU_ZERO   = 3.000000e-07;
localparam real   WAKE_DELAY_MID  = 1.000000e-06;
localparam real   WAKE_TAU_MID    = 3.000000e-07;
localparam real   STEP_TAU        = 8.000000e-08;

// VO rises from 0.5 V at zero to 1.0 V at 2.0 uA in equal steps
function automatic real vo_point(input int k);
  return 0.5 + 0.0125 * k;
endfunction
