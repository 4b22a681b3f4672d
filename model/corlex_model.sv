// Real-number model of the Corlex analog part, driven by the sequencer's controls.

`timescale 1ns / 1ps

module corlex_model #(
    parameter string PARAMS = "model_params.txt"
) (
    input  real  iin,      // current drawn from the input diode (A)
    input  logic int_gm,   // WLR on vsum
    input  logic ped,      // I_P on vsum
    input  logic deint,    // I_D on vsum
    input  logic rst,      // C_INT shorted
    input  logic caz,      // comparator stores its level
    output logic cmp
);

  localparam int MAX_POINTS = 128;

  // BLOCK PARAMETERS
  // Read from the parameter file that the model bench extracts from the block runs.
  real iref;               // reference diode current (A)
  real c_int;              // integrating capacitor (F)
  real i_p, i_d;           // pedestal sink and de-integration source (A)
  real amp_gain;           // integrating amplifier DC gain (V/V)
  real wlr_gout;           // WLR output conductance (S)
  real cmp_offset;         // comparator trip level against the stored one, no hold (V)
  real cmp_drift;          // move of the stored level while held (V/s)
  real cmp_delay;          // input crossing to output (s)
  string file;             // PARAMS, or +model_params=FILE

  int  log_points, wlr_points, kick_points;
  real log_current[MAX_POINTS], log_vsg[MAX_POINTS];
  real wlr_low[MAX_POINTS], wlr_high[MAX_POINTS], wlr_gm[MAX_POINTS];
  real kick_current[MAX_POINTS], kick_vin[MAX_POINTS];

  // PARAMETER FILE
  // Lines are "name value", or "name n" followed by n rows of a table. Lines
  // that start with # are comments.
  task automatic read_parameters();
    int fd, got, n, seen;
    string line, name;
    real value, a, b, c;
    if (!$value$plusargs("model_params=%s", file)) file = PARAMS;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model parameter file %s not found", file);
    seen = 0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s %f", name, value);
      if (got != 2) $fatal(1, "unreadable parameter line: %s", line);
      n = int'(value);
      if (name == "logpair" || name == "wlr" || name == "kick") begin
        if (n < 2 || n > MAX_POINTS) $fatal(1, "table %s has %0d rows", name, n);
        for (int k = 0; k < n; k++) begin
          line = "";
          got = $fgets(line, fd);
          got = $sscanf(line, "%f %f %f", a, b, c);
          if (name == "wlr" && got != 3) $fatal(1, "row %0d of table wlr: %s", k, line);
          if (got < 2) $fatal(1, "unreadable row %0d of table %s: %s", k, name, line);
          if (name == "logpair") begin
            log_current[k] = a;
            log_vsg[k] = b;
          end else if (name == "kick") begin
            kick_current[k] = a;
            kick_vin[k] = b;
          end else begin
            wlr_low[k] = a;
            wlr_high[k] = b;
            wlr_gm[k] = c;
          end
        end
        if (name == "logpair") log_points = n;
        else if (name == "kick") kick_points = n;
        else wlr_points = n;
      end
      else if (name == "iref") iref = value;
      else if (name == "c_int") c_int = value;
      else if (name == "i_p") i_p = value;
      else if (name == "i_d") i_d = value;
      else if (name == "amp_gain") amp_gain = value;
      else if (name == "wlr_gout") wlr_gout = value;
      else if (name == "cmp_offset") cmp_offset = value;
      else if (name == "cmp_drift") cmp_drift = value;
      else if (name == "cmp_delay") cmp_delay = value;
      else $fatal(1, "unknown model parameter %s", name);
      seen++;
    end
    $fclose(fd);
    if (seen != 12) $fatal(1, "model parameter file %s holds %0d of 12 entries", file, seen);
  endtask

  // PIECEWISE-LINEAR TABLES IN LN(I)
  // The log pair's curve continues along its end segments. The kick holds its end values.
  localparam int LOGPAIR = 0, KICK = 1;

  function automatic real x_at(input int curve, input int k);
    return $ln(curve == LOGPAIR ? log_current[k] : kick_current[k]);
  endfunction

  function automatic real y_at(input int curve, input int k);
    return curve == LOGPAIR ? log_vsg[k] : kick_vin[k];
  endfunction

  function automatic real in_log(input int curve, input real current);
    real x;
    int n, k;
    n = (curve == LOGPAIR) ? log_points : kick_points;
    x = $ln(current);
    if (curve == KICK && x <= x_at(curve, 0)) return y_at(curve, 0);
    if (curve == KICK && x >= x_at(curve, n - 1)) return y_at(curve, n - 1);
    k = 0;
    while (k < n - 2 && x > x_at(curve, k + 1)) k++;
    return y_at(curve, k) + (y_at(curve, k + 1) - y_at(curve, k)) * (x - x_at(curve, k)) /
           (x_at(curve, k + 1) - x_at(curve, k));
  endfunction

  // LOG PAIR
  // vd = V(vref) - V(vin) = Vsg(Iin) - Vsg(Iref), from the diode's own Vsg curve, which carries
  // its moderate inversion at 2 uA and its low Vsd at 2 nA. The precharge leaves a mean error
  // on vin over the window that depends on the input current.
  function automatic real vsg(input real current);
    return in_log(LOGPAIR, current);
  endfunction

  function automatic real vin_kick(input real current);
    return in_log(KICK, current);
  endfunction

  function automatic real vd_of(input real current);
    return vsg(current) - vsg(iref) - vin_kick(current);
  endfunction

  // WLR
  // The output current is the integral of the measured incremental Gm from vd = 0, where the
  // null loop puts it. Outside the measured range Gm is taken as zero.
  function automatic real wlr_current(input real vd);
    real sum, low, high;
    sum = 0.0;
    for (int k = 0; k < wlr_points; k++) begin
      low = (vd < 0.0) ? vd : 0.0;
      high = (vd < 0.0) ? 0.0 : vd;
      if (wlr_high[k] > low && wlr_low[k] < high)
        sum += wlr_gm[k] * ((wlr_high[k] < high ? wlr_high[k] : high) -
                            (wlr_low[k] > low ? wlr_low[k] : low));
    end
    return (vd < 0.0) ? -sum : sum;
  endfunction

  // INTEGRATOR STATE
  // vc is the voltage across C_INT, vout - vsum, which the comparator reads. The amplifier's
  // finite gain moves vsum by -vc / (A + 1) from vrst. That shift reaches both comparator inputs
  // and cancels, and only the WLR's output conductance turns it into charge, as a leak of
  // gout / (A + 1) across C_INT while the WLR is on vsum.
  real vc = 0.0;
  real source = 0.0;       // current into C_INT (A), vout rising
  real leak = 0.0;         // conductance across C_INT (S)
  real t_last = 0.0;       // time of the last update (s)

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  task automatic advance();
    vc += (source - leak * vc) * (now() - t_last) / c_int;
    t_last = now();
  endtask

  // Voltage across C_INT at this instant, for traces
  function automatic real vc_now();
    return vc + (source - leak * vc) * (now() - t_last) / c_int;
  endfunction

  function automatic real integration_current(input real current);
    return i_p + wlr_current(vd_of(current));
  endfunction

  task automatic set_rate();
    source = (ped ? i_p : 0.0) + (int_gm ? wlr_current(vd_of(iin)) : 0.0) - (deint ? i_d : 0.0);
    leak = int_gm ? wlr_gout / (amp_gain + 1.0) : 0.0;
  endtask

  // COMPARATOR
  // The level stored as caz falls drifts while it is held. A trip lands cmp_delay after vc
  // falls through that level; a trip still pending when auto-zero starts is dropped.
  real stored = 0.0, t_stored = 0.0;
  real t_cross;
  int  generation = 0;
  bit  crossing_pending = 1'b0;

  function automatic real level(input real t);
    return stored + cmp_offset + cmp_drift * (t - t_stored);
  endfunction

  task automatic fire(input int mine, input real wait_ns);
    fork
      begin
        #(wait_ns);
        if (mine == generation) cmp = 1'b1;
      end
    join_none
  endtask

  task automatic schedule_trip();
    real closing;
    closing = cmp_drift - source / c_int;  // rate at which the level approaches vc
    if (vc <= level(now())) t_cross = now();
    else if (closing <= 0.0) begin
      crossing_pending = 1'b0;
      return;
    end
    else t_cross = now() + (vc - level(now())) / closing;
    crossing_pending = 1'b1;
    fire(generation, (t_cross - now() + cmp_delay) * 1e9);
  endtask

  // TRANSFER
  // Time from the start of de-integration to the rise of cmp for a steady input, after
  // t_integrate of integration and with the level held for t_held when de-integration starts.
  // The leak is left out here, as it moves the charge by less than a part in 1e8.
  function automatic real trip_after_deint(input real current, input real t_integrate,
                                           input real t_held);
    real peak, fall, start;
    peak = integration_current(current) * t_integrate / c_int;
    fall = i_d / c_int + cmp_drift;
    start = peak - cmp_offset - cmp_drift * t_held;
    return (start > 0.0 ? start / fall : 0.0) + cmp_delay;
  endfunction

  initial begin
    read_parameters();
    cmp = 1'bx;
  end

  // PHASES
  always @(posedge rst) begin
    advance();
    vc = 0.0;
    source = 0.0;
    leak = 0.0;
  end

  always @(negedge rst) begin
    t_last = now();
    set_rate();
  end

  always @(int_gm, ped) if (!rst) begin
    advance();
    set_rate();
  end

  always @(posedge deint) begin
    advance();
    set_rate();
    schedule_trip();
  end

  // De-integration that ends before the crossing leaves vc above the level, so its trip is void.
  always @(negedge deint) begin
    advance();
    if (crossing_pending && now() < t_cross) generation++;
    crossing_pending = 1'b0;
    set_rate();
  end

  always @(posedge caz) begin
    advance();
    generation++;
    crossing_pending = 1'b0;
    cmp = 1'bx;
  end

  always @(negedge caz) begin
    advance();
    stored = vc;
    t_stored = now();
    cmp = 1'b0;
  end

endmodule
