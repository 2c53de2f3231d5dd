// Behavioural Kiskadee-hold macro

`timescale 1ps/1ps

module kiskadee_model (
  input  logic WE,
  input  logic [3:0] WA,
  input  logic [15:0] D,
  input  logic RE,
  input  logic [3:0] RA,
  input  logic PRE, SAE,
  input  logic [3:0] TAP,
  output logic [15:0] Q
);

  `include "macro_params.svh"
  `include "bench_constants.svh"
  `include "equations.svh"

  // sense time and integration step
  localparam real SENSE_DELAY = 0.9e-9;
  localparam real STEP_VOLTS = 1.0e-3;
  localparam real DERIVATIVE_VOLTS = 1.0e-6;
  // write pulse of the model's V_WRITE_1_SEQ and V_WRITE_0_SEQ; shorter pulses take the t_we levels
  localparam real LONG_PULSE = 8.0e-9;
  localparam real EDGE_TOLERANCE = 1.0e-12;
  localparam int REPORTED = 20;

  // cells by address: storage level, time of that level, data written, planted weaknesses
  real level [256];
  real level_time [256];
  logic stored [256];
  real offset_one [256];
  real offset_zero [256];
  real drain_factor [256];
  real charge_factor [256];

  // write bitlines, at D as last known
  real wbl [16];

  // reference ladder and the level sampled onto C_REF
  real vref_start, vref_target, vref_time, vref_sampled;

  // last strobe's bitlines and reference
  real strobe_rbl [16];
  real strobe_cref;

  // pin history
  real time_wa, time_d, time_we_rise, time_we_fall, time_pre_fall, time_re_rise, time_re_fall, time_sae_rise;
  logic sensed;
  int violations;

  function automatic real now();
    return $realtime * 1.0e-12;
  endfunction

  function automatic real absolute(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real vref_at(input real t);
    return vref_target + (vref_start - vref_target) * $exp(-(t - vref_time) / TAU_VREF);
  endfunction

  // current into a storage node, the planted leakage factor on its write device
  function automatic real cell_current(input int address, input real v_node, input real v_wbl);
    real device;
    device = write_device_current(v_node, v_wbl);
    device = device * ((device > 0.0) ? charge_factor[address] : drain_factor[address]);
    return device + junction_current(v_node);
  endfunction

  // integrate one cell to time t with its write bitline fixed
  // Midpoint steps move at most STEP_VOLTS. A step whose midpoint would pass the equilibrium relaxes
  // onto it exponentially instead, the slope taken as linear there, for the rest of the interval.
  task automatic advance(input int address, input real v_wbl, input real t);
    real v, elapsed, step, slope, middle, derivative, equilibrium;
    v = level[address];
    elapsed = level_time[address];
    while (elapsed < t) begin
      slope = cell_current(address, v, v_wbl) / C_SN;
      step = t - elapsed;
      if (absolute(slope) * step > STEP_VOLTS) step = STEP_VOLTS / absolute(slope);
      middle = cell_current(address, v + 0.5 * step * slope, v_wbl) / C_SN;
      if (slope == 0.0) elapsed = t;
      else if (middle * slope > 0.0) begin
        v = v + step * middle;
        elapsed = elapsed + step;
      end else begin
        derivative = (cell_current(address, v + DERIVATIVE_VOLTS, v_wbl) / C_SN - slope) / DERIVATIVE_VOLTS;
        if (derivative < 0.0) begin
          equilibrium = v - slope / derivative;
          v = equilibrium + (v - equilibrium) * $exp(derivative * (t - elapsed));
          elapsed = t;
        end else begin
          // no stable equilibrium there: half an Euler step
          v = v + 0.5 * step * slope;
          elapsed = elapsed + 0.5 * step;
        end
      end
    end
    level[address] = v;
    level_time[address] = t;
  endtask

  task automatic violation(input string what);
    violations++;
    if (violations <= REPORTED) $display("model: pin timing violation at %0t ps: %s", $time, what);
  endtask

  // start with every cell at 0 and VREF settled at K_PIN
  initial begin
    for (int address = 0; address < 256; address++) begin
      level[address] = 0.0;
      level_time[address] = 0.0;
      stored[address] = 1'b0;
      offset_one[address] = 0.0;
      offset_zero[address] = 0.0;
      drain_factor[address] = 1.0;
      charge_factor[address] = 1.0;
    end
    for (int column = 0; column < 16; column++) wbl[column] = 0.0;
    vref_start = tap_voltage(PIN_K);
    vref_target = vref_start;
    vref_time = 0.0;
    vref_sampled = vref_start;
    time_wa = -1.0;
    time_d = -1.0;
    time_we_rise = -1.0;
    time_we_fall = -1.0;
    time_pre_fall = -1.0;
    time_re_rise = -1.0;
    time_re_fall = -1.0;
    time_sae_rise = -1.0;
    sensed = 1'b0;
    violations = 0;
    Q = 16'hxxxx;
  end

  // reject unknown control pins
  always @(WE or RE or PRE or SAE)
    if ($time > 0 && ^{WE, RE, PRE, SAE} === 1'bx)
      violation($sformatf("unknown level: WE %b, RE %b, PRE %b, SAE %b", WE, RE, PRE, SAE));

  // write: WA and D set up before WE rises, WE wide enough, PRE high and no read
  always @(posedge WE) begin
    time_we_rise = now();
    if (now() - time_wa < PIN_T_SU - EDGE_TOLERANCE) violation("WA setup to WE");
    if (now() - time_d < PIN_T_SU - EDGE_TOLERANCE) violation("D setup to WE");
    if (PRE !== 1'b1) violation("WE rises while PRE is low");
    if (RE !== 1'b0) violation("WE rises during a read");
    if (^WA === 1'bx || ^D === 1'bx) violation("unknown WA or D at WE");
  end

  // store the written level as the write wordline closes
  always @(negedge WE) begin
    real written;
    int address;
    time_we_fall = now();
    if (now() - time_we_rise < PIN_T_WE - EDGE_TOLERANCE) violation("WE pulse too short");
    if (^WA !== 1'bx && ^D !== 1'bx)
      for (int column = 0; column < 16; column++) begin
        address = 16 * WA + column;
        if (now() - time_we_rise >= LONG_PULSE - EDGE_TOLERANCE) written = D[column] ? V_WRITE_1_SEQ : V_WRITE_0_SEQ;
        else written = written_level(D[column]);
        level[address] = D[column] ? written - offset_one[address] : written + offset_zero[address];
        level_time[address] = now();
        stored[address] = D[column];
      end
  end

  // WA: stable while WE is high and for the hold time after
  always @(WA) begin
    if (WE === 1'b1) violation("WA changes while WE is high");
    if (now() - time_we_fall < PIN_T_HOLD - EDGE_TOLERANCE) violation("WA hold after WE");
    time_wa = now();
  end

  // D: bring its columns up to now on the old bitline level, step them by the coupling, check the windows
  always @(D) begin
    real wbl_next;
    for (int column = 0; column < 16; column++)
      if (D[column] !== 1'bx) begin
        wbl_next = D[column] ? VDD : 0.0;
        if (wbl_next != wbl[column]) begin
          for (int row = 0; row < 16; row++) begin
            advance(16 * row + column, wbl[column], now());
            level[16 * row + column] = wbl_coupling(level[16 * row + column], wbl[column], wbl_next);
          end
          wbl[column] = wbl_next;
        end
      end
    if (WE === 1'b1) violation("D changes while WE is high");
    if (now() - time_we_fall < PIN_T_HOLD - EDGE_TOLERANCE) violation("D hold after WE");
    if (PRE === 1'b0) violation("D changes during a read");
    time_d = now();
  end

  // reference: RC settling after a tap change; PRE high samples it onto C_REF
  always @(TAP) begin
    if (PRE === 1'b0) violation("TAP changes during a read");
    vref_start = vref_at(now());
    vref_target = (^TAP === 1'bx) ? vref_start : tap_voltage(TAP);
    vref_time = now();
  end

  always @(negedge PRE) begin
    time_pre_fall = now();
    vref_sampled = vref_at(now());
    sensed = 1'b0;
    if (WE !== 1'b0) violation("PRE falls during a write");
  end

  always @(posedge RE) begin
    time_re_rise = now();
    if (PRE !== 1'b0) violation("RE rises with PRE high");
    if (now() - time_pre_fall < PIN_T_PRE_RE - EDGE_TOLERANCE) violation("PRE to RE");
    if (WE !== 1'b0) violation("RE rises during a write");
    if (^RA === 1'bx) violation("unknown RA at RE");
  end

  always @(RA)
    if (RE === 1'b1) violation("RA changes while RE is high");

  // sense: RBL of each column in row RA against the sampled reference, Q latched and held
  // The other rows' 1s in a column, their count and mean level, set its bitline's floor.
  always @(posedge SAE) begin
    logic [15:0] sensed_data;
    int address, ones;
    real others;
    time_sae_rise = now();
    if (RE !== 1'b1) violation("SAE rises with RE low");
    if (absolute(now() - time_re_rise - PIN_T_RE_SAE) > EDGE_TOLERANCE) violation("RE to SAE is not t_re_sae");
    sensed_data = 16'hxxxx;
    strobe_cref = cref_at_strobe(vref_sampled);
    if (^RA !== 1'bx)
      for (int column = 0; column < 16; column++) begin
        ones = 0;
        others = 0.0;
        for (int row = 0; row < 16; row++) begin
          address = 16 * row + column;
          advance(address, wbl[column], now());
          if (row != RA && stored[address]) begin
            ones++;
            others += level[address];
          end
        end
        if (ones > 0) others = others / ones;
        strobe_rbl[column] = rbl_at_strobe(level[16 * RA + column], others, ones);
        // no sense offset, as in the screen's prediction
        sensed_data[column] = !reads_wrong(1'b1, strobe_rbl[column], strobe_cref, 0.0);
      end
    sensed = 1'b1;
    Q <= #(SENSE_DELAY * 1.0e12) sensed_data;
  end

  always @(negedge RE)
    if ($time > 0) begin
      time_re_fall = now();
      if (!sensed) violation("RE falls before SAE");
      if (now() - time_sae_rise < PIN_T_LATCH - EDGE_TOLERANCE) violation("SAE to RE falling");
    end

  always @(posedge PRE)
    if ($time > 0) begin
      if (RE !== 1'b0) violation("PRE rises with RE high");
      if (now() - time_re_fall < PIN_T_RE_PRE - EDGE_TOLERANCE) violation("RE falling to PRE");
    end

endmodule
