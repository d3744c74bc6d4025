// -----------------------------------------------------------------------------
// makneuron_params.svh  never-waking test parameters
// -----------------------------------------------------------------------------

// The linear set with a 6 us delay, longer than the awake window, so OUT
// never leaves 0 V while enabled.

localparam string CORNER          = "tt";
localparam real   VDD_CHAR        = 1.8;
localparam real   TEMP_CHAR       = 27;
localparam int    TABLE_LAST      = 40;
localparam real   TABLE_STEP      = 5.000000e-08;
localparam int    LEVEL_LAST      = 4;
localparam real   VO_MID          = 7.750000e-01;
localparam real   FOLLOWER_OFFSET = 0.000000e+00;
localparam real   FOLLOWER_GAIN   = 1.000000e+00;
localparam real   ROUT            = 0.000000e+00;
localparam real   RLOAD_CHAR      = 1.000000e+05;
localparam real   VDD_LOW         = 1.620000e+00;
localparam real   VDD_HIGH        = 1.980000e+00;
localparam real   SUPPLY_RESUME   = 1.500000e+00;
localparam real   UP_DELAY        = 5.000000e-08;
localparam real   UP_SLEW         = 1.000000e+06;
localparam real   UP_NATURAL      = 1.000000e-07;
localparam real   UP_DAMPING      = 1.000000e+00;
localparam real   DOWN_DELAY      = 5.000000e-08;
localparam real   DOWN_SLEW       = 1.000000e+06;
localparam real   DOWN_NATURAL    = 1.000000e-07;
localparam real   DOWN_DAMPING    = 1.000000e+00;

// VO rises from 0.5 V at zero to 1.0 V at 2.0 uA in equal steps
function automatic real vo_point(input int k);
  return 0.5 + 0.0125 * k;
endfunction

function automatic real level_point(input int k);
  case (k)
     0:      return 0.0;
     1:      return 0.2e-6;
     2:      return 0.5e-6;
     3:      return 1.1e-6;
    default: return 2.0e-6;
  endcase
endfunction

// Some tables below ignore their level, which Verilator's lint reports.
/* verilator lint_off UNUSEDSIGNAL */

// no supply dependence
function automatic real supply_low_point(input int k);
  return 0.0;
endfunction

function automatic real supply_high_point(input int k);
  return 0.0;
endfunction

// delay (s), slew (V/s), natural time (s), damping
function automatic real held_point(input int k, input int column);
  case (column)
     0:      return 6.0e-6;
     1:      return 1.0e7;
     2:      return 0.2e-6;
    default: return 1.0;
  endcase
endfunction

function automatic real arrive_point(input int k, input int column);
  return held_point(k, column);
endfunction

function automatic real rise_point(input int k, input int column);
  case (column)
     0:      return 5.0e-8;
     1:      return 1.0e6;
     2:      return 1.0e-7;
    default: return 1.0;
  endcase
endfunction

/* verilator lint_on UNUSEDSIGNAL */
