// Storage node and read path equations

// The functions of model/equations.py that the behavioural macro and the screen bench use, each under
// its name there, on the localparams of macro_params.svh, which the including module reads first. The
// decay integrations (sn_equilibrium, sn_after) are left to the macro, which steps in time, and to the
// bench, which integrates over the level; both add a planted leakage factor to the write device.

// ln(1 + e^x), as log1p keeps it for x far below zero
function automatic real _softplus(input real x);
  real power;
  if (x > 40.0) return x;
  power = $exp(x);
  return (power < 1.0e-6) ? power * (1.0 - 0.5 * power) : $ln(1.0 + power);
endfunction

// subthreshold current of MW into SN, from the higher of WBL and SN
function automatic real write_device_current(input real v_sn, input real v_wbl);
  real source, across, current;
  source = (v_wbl > v_sn) ? v_wbl : v_sn;
  across = (v_wbl > v_sn) ? v_wbl - v_sn : v_sn - v_wbl;
  current = I_S * $exp((source - VDD) / (N_SUB * U_T)) * (1.0 - $exp(-across / U_T)) * $exp(LAMBDA_DIBL * across);
  return (v_wbl > v_sn) ? current : -current;
endfunction

// SN's p+ junction to the n-well at VDD, with its conductance
function automatic real junction_current(input real v_sn);
  real reverse;
  reverse = VDD - v_sn;
  return I_JUNCTION * (1.0 - $exp(-reverse / U_T)) + G_JUNCTION * reverse;
endfunction

// SN just after a write of t_we
function automatic real written_level(input logic data);
  return data ? V_WRITE_1 : V_WRITE_0;
endfunction

// SN after its write bitline steps
function automatic real wbl_coupling(input real v_sn, input real v_wbl_from, input real v_wbl_to);
  return v_sn + K_WBL * (v_wbl_to - v_wbl_from);
endfunction

// SN while its read wordline sits at V_RL
function automatic real read_coupling(input real v_sn);
  return v_sn - K_RWL * (VDD - V_RL);
endfunction

// MR's current, square law above threshold and exponential below (EKV)
function automatic real read_current(input real v_gate);
  real width, overdrive;
  width = 2.0 * N_READ * U_T;
  overdrive = v_gate - V_RL - V_TN;
  return K_READ * (width * _softplus(overdrive / width)) ** 2;
endfunction

// lowest RBL at the strobe, set by the other rows' 1s: their level and their count
function automatic real rbl_floor(input real others, input int ones);
  real share, floor;
  if (ones == 0) return V_RBL_FLOOR_ZEROS;
  share = $ln(ones / 7.0) / $ln(15.0 / 7.0);
  floor = V_RBL_FLOOR_HALF + share * (V_RBL_FLOOR_ONES - V_RBL_FLOOR_HALF) + (others - V_WRITE_1);
  return (floor > V_RBL_FLOOR_ZEROS) ? floor : V_RBL_FLOOR_ZEROS;
endfunction

// RBL at SAE: the discharge and the floor joined by a soft maximum
function automatic real rbl_at_strobe(input real v_sn, input real others, input int ones);
  real free, floor;
  free = VDD + V_RBL_STEP - read_current(read_coupling(v_sn)) * T_DEV / C_RBL;
  floor = rbl_floor(others, ones);
  return floor + V_FLOOR_SOFT * _softplus((free - floor) / V_FLOOR_SOFT);
endfunction

// VREF of a tap code, or between two codes
function automatic real tap_voltage(input real tap);
  return (0.50 + 0.03 * tap) * VDD;
endfunction

// C_REF at SAE
function automatic real cref_at_strobe(input real vref);
  return vref + V_CREF_STEP;
endfunction

// a 1 reads wrong at or above C_REF + V_os, a 0 at or below
function automatic logic reads_wrong(input logic data, input real rbl, input real cref, input real v_os);
  return data ? rbl >= cref + v_os : rbl <= cref + v_os;
endfunction
