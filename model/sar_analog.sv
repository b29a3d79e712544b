//------------------------------------------------------------------------------
// sar_analog.sv   real-number model of the analog core
//------------------------------------------------------------------------------
// Times are in ns and every parameter in SI units; each comes from a plusarg
// that the model bench makes from block simulations at the corner, and a
// missing one stops the run.
//
// Top plate, with C_T = sum of every unit on the side plus the top parasitic:
//   sw_top closed:  top = VCMB,  q = C_T VCMB - sum_g C_g vb_g
//   sw_top open:    top = (q + sum_g C_g vb_g) / C_T
// Bottom plate of a tracked group, with the 1 kOhm source and the sw_in of the
// side in series (R_on scaled from one sw_in_16 by units per switch):
//   dvb/dt = (vin - vb) / ((R_source + R_on(vb) u / N_tracked) C_track)
// Bottom plate of a group switched to a reference, from vb0 at time t0:
//   vb(t) = V_ref - (V_ref - vb0) exp(-(t - t0 - t_delay) / tau),  t > t0 + t_delay

`timescale 1ns/1ps

module sar_analog (
  input  real        vinp, vinn,
  input  logic       sample_n, trk_hi, trk_lo, cm_lo,
  input  logic [9:0] dac_p,
  input  logic       dum_n, cmp_clk, bias_en,
  output logic       cmp,
  output real        top_p, top_n,
  output real        held,
  output real        top_min);

  localparam int GROUPS = 11;   // bits 0..9 and the dummy
  localparam int DUMMY  = 10;
  localparam int UNITS  = 4096;   // room for the units of one array
  localparam int PLUS   = 0, MINUS = 1;
  localparam int FLOAT = 0, TRACK = 1, COMMON = 2, REFERENCE = 3;
  localparam real K_BOLTZMANN = 1.380649e-23;

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------
  real vrefp, vrefn, vcm;
  real c_unit, cap_sigma, mismatch_scale;
  real top_par, bottom_par [GROUPS];
  int  units [GROUPS];
  real r_source, units_per_switch;
  real dac_delay, dac_tau;
  real cmp_sigma, cmp_offset_sigma;
  real temp_k, ref_noise, vcmb_noise;
  int  ideal_track;
  int  seed;

  real ron_volts [$];
  real ron_ohms  [$];
  real ron_pitch;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "sar_analog: parameter %s is missing", name);
    return value;
  endfunction

  task automatic read_ron(input string path);
    int  handle;
    real volts, ohms;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sar_analog: cannot open %s", path);
    while ($fscanf(handle, "%f %f", volts, ohms) == 2) begin
      ron_volts.push_back(volts);
      ron_ohms.push_back(ohms);
    end
    $fclose(handle);
    if (ron_volts.size() < 2) $fatal(1, "sar_analog: %s holds fewer than two points", path);
    ron_pitch = ron_volts[1] - ron_volts[0];
    for (int k = 1; k < ron_volts.size(); k++)
      if (ron_pitch <= 0.0 || $abs(ron_volts[k] - ron_volts[k-1] - ron_pitch) > 1e-6)
        $fatal(1, "sar_analog: %s is not on a uniform rising grid", path);
  endtask

  //----------------------------------------------------------------------------
  // Random draws
  //----------------------------------------------------------------------------
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  //----------------------------------------------------------------------------
  // State
  //----------------------------------------------------------------------------
  real weight [2][UNITS];       // unit capacitance of every unit
  int  group_of [UNITS];
  int  unit_count;
  real c_group [2][GROUPS];
  real c_total [2];
  real cmp_offset;

  int  connection [2][GROUPS];
  real vb_start [2][GROUPS];    // voltage at the last switch change
  real vb_target [2][GROUPS];
  real t_change [2][GROUPS];

  real v_track [2];             // lumped bottom plate of the tracked groups
  real vin_last [2];
  real t_last;
  real q [2];
  real vcmb;
  logic top_closed;

  string ron_path;
  initial begin
    string name;
    int    unit;

    vrefp            = required("vrefp");
    vrefn            = required("vrefn");
    vcm              = required("vcm");
    c_unit           = required("c_unit");
    cap_sigma        = required("cap_sigma");
    mismatch_scale   = required("mismatch_scale");
    top_par          = required("top_par");
    r_source         = required("r_source");
    units_per_switch = required("units_per_switch");
    dac_delay        = required("dac_delay") * 1e9;
    dac_tau          = required("dac_tau") * 1e9;
    cmp_sigma        = required("cmp_sigma");
    cmp_offset_sigma = required("cmp_offset_sigma");
    temp_k           = required("temp_k");
    ref_noise        = required("ref_noise");
    vcmb_noise       = required("vcmb_noise");
    ideal_track      = int'(required("ideal_track"));
    seed             = int'(required("seed"));
    if (!$value$plusargs("ron_file=%s", ron_path))
      $fatal(1, "sar_analog: parameter ron_file is missing");
    read_ron(ron_path);
    for (int g = 0; g < GROUPS; g++) begin
      if (g == DUMMY) name = "d";
      else            name = $sformatf("%0d", g);
      units[g]      = int'(required({"units_", name}));
      bottom_par[g] = required({"bottom_par_", name});
    end

    // units of both arrays, drawn at mismatch_scale times the unit sigma
    unit = 0;
    for (int g = 0; g < GROUPS; g++)
      for (int k = 0; k < units[g]; k++) begin
        if (unit >= UNITS) $fatal(1, "sar_analog: more than %0d units", UNITS);
        group_of[unit] = g;
        unit++;
      end
    unit_count = unit;
    for (int side = 0; side < 2; side++) begin
      for (int g = 0; g < GROUPS; g++) c_group[side][g] = 0.0;
      for (int u = 0; u < unit_count; u++) begin
        weight[side][u] = c_unit * (1.0 + mismatch_scale * cap_sigma * gauss());
        c_group[side][group_of[u]] += weight[side][u];
      end
      c_total[side] = top_par;
      for (int g = 0; g < GROUPS; g++) c_total[side] += c_group[side][g];
    end
    cmp_offset = cmp_offset_sigma * gauss();

    for (int side = 0; side < 2; side++) begin
      for (int g = 0; g < GROUPS; g++) begin
        connection[side][g] = FLOAT;
        vb_start[side][g]   = 0.0;
        vb_target[side][g]  = 0.0;
        t_change[side][g]   = 0.0;
      end
      v_track[side] = 0.0;
      q[side]       = 0.0;
      tracked(side);
      sums(side);
    end
    vin_last[PLUS]  = vinp;
    vin_last[MINUS] = vinn;
    t_last     = 0.0;
    vcmb       = 0.0;
    top_closed = 1'b0;
    top_min    = 1.0e9;
    held       = 0.0;
    cmp        = 1'b0;
  end

  //----------------------------------------------------------------------------
  // Bottom plates
  //----------------------------------------------------------------------------
  // on-resistance on the table's uniform grid, linear in between
  function automatic real ron(input real volts);
    int  last = ron_volts.size() - 1;
    real position;
    int  k;
    position = (volts - ron_volts[0]) / ron_pitch;
    if (position <= 0.0) return ron_ohms[0];
    if (position >= last) return ron_ohms[last];
    k = int'($floor(position));
    return ron_ohms[k] + (ron_ohms[k+1] - ron_ohms[k]) * (position - k);
  endfunction

  function automatic real bottom(input int side, input int g, input real now);
    real elapsed;
    case (connection[side][g])
      TRACK:     return v_track[side];
      COMMON:    return vcmb;
      REFERENCE: begin
        elapsed = now - t_change[side][g] - dac_delay;
        if (elapsed <= 0.0) return vb_start[side][g];
        return vb_target[side][g]
               - (vb_target[side][g] - vb_start[side][g]) * $exp(-elapsed / dac_tau);
      end
      default:   return vb_start[side][g];
    endcase
  endfunction

  // tracked units and their load, bottom-plate wires included
  real track_units [2];
  real track_load [2];

  function automatic void tracked(input int side);
    track_units[side] = 0.0;
    track_load[side]  = 0.0;
    for (int g = 0; g < GROUPS; g++)
      if (connection[side][g] == TRACK) begin
        track_units[side] += units[g];
        track_load[side]  += c_group[side][g] + bottom_par[g];
      end
  endfunction

  function automatic real tau(input int side, input real v);
    return (r_source + ron(v) * units_per_switch / track_units[side]) * track_load[side] * 1e9;
  endfunction

  // One step per input update, exact for an input linear over the step and a
  // time constant taken at the predicted mid-step voltage:
  //   v(h) = u(h) - s tau + (v0 - u0 + s tau) exp(-h / tau),  u = u0 + s t
  task automatic integrate_to(input real now);
    real vin_now [2];
    real span, rate, v, decay, guess, constant;
    vin_now[PLUS]  = vinp;
    vin_now[MINUS] = vinn;
    span = now - t_last;
    for (int side = 0; side < 2; side++) begin
      if (track_units[side] == 0.0 || span <= 0.0) continue;
      if (ideal_track != 0) begin
        v_track[side] = vin_now[side];
        continue;
      end
      v        = v_track[side];
      rate     = (vin_now[side] - vin_last[side]) / span;
      constant = tau(side, v);
      guess    = v + ((vin_last[side] + vin_now[side]) / 2 - v) * (1.0 - $exp(-span / 2 / constant));
      constant = tau(side, guess);
      decay    = $exp(-span / constant);
      v_track[side] = vin_now[side] - rate * constant
                      + (v - vin_last[side] + rate * constant) * decay;
    end
    vin_last[PLUS]  = vin_now[PLUS];
    vin_last[MINUS] = vin_now[MINUS];
    t_last = now;
  endtask

  //----------------------------------------------------------------------------
  // Switches
  //----------------------------------------------------------------------------
  // A group joining the tracked ones shares its charge with them at once,
  // because one unit's sw_in time constant is a fraction of a nanosecond.
  // The dummy follows the lower groups: the input in range A, VCMB in B.
  function automatic int wanted(input int side, input int g);
    logic upper, input_on;
    upper    = g == 8 || g == 9;
    input_on = upper ? trk_hi : trk_lo;
    if (input_on) return TRACK;
    if (!upper && cm_lo) return COMMON;
    if (!trk_hi && !trk_lo && !cm_lo) return REFERENCE;
    return FLOAT;
  endfunction

  function automatic real reference(input int side, input int g);
    logic high;
    high = (g == DUMMY) ? !dum_n : dac_p[g];
    if (side == MINUS) high = !high;
    return high ? vrefp : vrefn;
  endfunction

  task automatic update(input real now);
    int  next [GROUPS];
    real joined, charge, v, target;
    integrate_to(now);
    for (int g = 0; g < GROUPS; g++) next[g] = wanted(PLUS, g);
    for (int side = 0; side < 2; side++) begin
      joined = track_load[side];
      charge = track_load[side] * v_track[side];
      for (int g = 0; g < GROUPS; g++) begin
        if (next[g] == REFERENCE) begin
          target = reference(side, g);
          if (connection[side][g] != REFERENCE || vb_target[side][g] != target) begin
            vb_start[side][g]  = bottom(side, g, now);
            vb_target[side][g] = target;
            t_change[side][g]  = now;
          end
        end else if (next[g] != connection[side][g]) begin
          v = bottom(side, g, now);
          if (next[g] == TRACK) begin
            joined += c_group[side][g] + bottom_par[g];
            charge += (c_group[side][g] + bottom_par[g]) * v;
          end
          vb_start[side][g] = v;
          t_change[side][g] = now;
        end
        connection[side][g] = next[g];
      end
      if (joined > 0.0) v_track[side] = charge / joined;
      tracked(side);
      sums(side);
    end
    lowest();
  endtask

  //----------------------------------------------------------------------------
  // Top plates
  //----------------------------------------------------------------------------
  // Sums over the groups of one side, kept up to date at every switch change:
  // the settled charge of the reference, floating and VCMB groups, the
  // tracked capacitance and the capacitance at VREFP.
  real fixed_sum [2];
  real track_c [2];
  real upper_c [2];

  function automatic void sums(input int side);
    fixed_sum[side] = 0.0;
    track_c[side]   = 0.0;
    upper_c[side]   = 0.0;
    for (int g = 0; g < GROUPS; g++)
      case (connection[side][g])
        TRACK:     track_c[side] += c_group[side][g];
        COMMON:    fixed_sum[side] += c_group[side][g] * vcmb;
        REFERENCE: begin
          fixed_sum[side] += c_group[side][g] * vb_target[side][g];
          if (vb_target[side][g] == vrefp) upper_c[side] += c_group[side][g];
        end
        default:   fixed_sum[side] += c_group[side][g] * vb_start[side][g];
      endcase
  endfunction

  // The lowest top plate is taken at the settled bottom plates, which is the
  // far end of every exponential step, while sw_top is open. Closed, the top
  // plates sit at VCMB.
  function automatic real settled(input int side);
    if (top_closed) return vcmb;
    return (q[side] + fixed_sum[side] + track_c[side] * v_track[side]) / c_total[side];
  endfunction

  // Steps older than 40 time constants have settled to far below a microvolt.
  function automatic real top(input int side, input real now);
    real residue, elapsed;
    if (top_closed) return vcmb;
    residue = 0.0;
    for (int g = 0; g < GROUPS; g++)
      if (connection[side][g] == REFERENCE) begin
        elapsed = now - t_change[side][g] - dac_delay;
        if (elapsed <= 0.0)
          residue += c_group[side][g] * (vb_target[side][g] - vb_start[side][g]);
        else if (elapsed < 40.0 * dac_tau)
          residue += c_group[side][g] * (vb_target[side][g] - vb_start[side][g])
                     * $exp(-elapsed / dac_tau);
      end
    return settled(side) - residue / c_total[side];
  endfunction

  task automatic lowest();
    real p, n;
    p = settled(PLUS);
    n = settled(MINUS);
    if (p < top_min) top_min = p;
    if (n < top_min) top_min = n;
  endtask

  // DAC update in the trials: only the groups whose bit changed move
  task automatic retarget(input real now);
    real target;
    for (int side = 0; side < 2; side++)
      for (int g = 0; g < GROUPS; g++)
        if (connection[side][g] == REFERENCE) begin
          target = reference(side, g);
          if (target != vb_target[side][g]) begin
            vb_start[side][g] = bottom(side, g, now);
            fixed_sum[side]  += c_group[side][g] * (target - vb_target[side][g]);
            upper_c[side]    += (target == vrefp ? 1.0 : -1.0) * c_group[side][g];
            vb_target[side][g] = target;
            t_change[side][g]  = now;
          end
        end
    lowest();
  endtask

  // sw_top opens: the top-plate charge is held with kT/C of the tracked load
  // on each side and the VCMB noise on both.
  task automatic open_top(input real now);
    real common;
    common = vcmb + vcmb_noise * gauss();
    for (int side = 0; side < 2; side++) begin
      q[side] = common * c_total[side];
      for (int g = 0; g < GROUPS; g++) q[side] -= c_group[side][g] * bottom(side, g, now);
      if (track_load[side] > 0.0 && temp_k > 0.0)
        q[side] -= track_load[side] * $sqrt(K_BOLTZMANN * temp_k / track_load[side]) * gauss();
    end
    held = v_track[PLUS] - v_track[MINUS];
    top_closed = 1'b0;
  endtask

  // Residue after the last trial, read by the record bench as the transistor
  // benches read it: top_n - top_p with the final code on the DAC, and the
  // top-plate difference that one LSB makes, from group 7 as there.
  function automatic real final_residue(input real now);
    return top(MINUS, now) - top(PLUS, now);
  endfunction

  function automatic real lsb_step();
    return (vrefp - vrefn) * (c_group[PLUS][7] / c_total[PLUS] + c_group[MINUS][7] / c_total[MINUS]) / 128.0;
  endfunction

  //----------------------------------------------------------------------------
  // Events
  //----------------------------------------------------------------------------
  always @(vinp or vinn) integrate_to($realtime);

  always @(trk_hi or trk_lo or cm_lo) update($realtime);

  always @(dac_p or dum_n) retarget($realtime);

  always @(bias_en) begin
    if (bias_en) vcmb = vcm;
    update($realtime);
  end

  always @(sample_n) begin
    integrate_to($realtime);
    if (sample_n) open_top($realtime);
    else          top_closed = 1'b1;
    lowest();
  end

  // Decision at the comparator clock: the DAC residue at this instant, the
  // reference noise on every unit at VREFP, offset and input noise
  always @(posedge cmp_clk) begin : decide
    real now, p, n, noise;
    now = $realtime;
    integrate_to(now);
    p = top(PLUS, now);
    n = top(MINUS, now);
    noise = ref_noise * gauss();
    p += noise * upper_c[PLUS] / c_total[PLUS];
    n += noise * upper_c[MINUS] / c_total[MINUS];
    top_p = p;
    top_n = n;
    cmp <= #1 (n - p + cmp_offset + cmp_sigma * gauss()) > 0.0;
  end

endmodule
