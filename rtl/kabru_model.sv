`timescale 1ns / 1fs

module kabru_model (
  input  real        vin,
  input  logic       en,
  input  logic [1:0] trim,
  output logic [6:0] taps,
  output real        supply_current
);

  localparam int PHASES = 14;
  localparam logic [6:0] ODD_TAPS = 7'b0101010;

  // the static state with en low: stage 0 held high
  localparam int STOPPED_PHASE = 7;
  localparam int HISTORY = 8;

  // A slow or stopped ring reads the input again at this interval, so that it
  // follows an input that moves during one of its steps and restarts when it returns.
  localparam real READ_INTERVAL_S = 10.0e-9;

  // measured points outside the input range, and the range ends
  localparam int POINTS = 24;
  localparam int FREQUENCY = 0;
  localparam int SUPPLY = 1;
  localparam int SHARE = 2;

  // block-run parameters
  int  trim_code;
  real vin_low, vin_high;
  real frequency_fit[4];
  real supply_fit[3];
  real share_fit[PHASES + 1][3];
  int  points = 0;
  real point_input[POINTS];
  real point_value[POINTS][SHARE + PHASES + 1];
  real diffusion;
  real aperture;
  int  seed;
  bit  loaded = 1'b0;

  // inside the range the fits are polynomials in x, which runs from -1 to 1 over it
  function automatic real scaled(real voltage);
    return (2.0 * voltage - vin_low - vin_high) / (vin_high - vin_low);
  endfunction

  function automatic bit in_range(real voltage);
    return voltage >= vin_low && voltage <= vin_high;
  endfunction

  // outside it, straight lines between the measured points, held beyond the last ones
  function automatic real between(int column, real voltage);
    if (voltage <= point_input[0]) return point_value[0][column];
    for (int k = 1; k < points; k++)
      if (voltage <= point_input[k])
        return point_value[k - 1][column] + (point_value[k][column] - point_value[k - 1][column]) *
               (voltage - point_input[k - 1]) / (point_input[k] - point_input[k - 1]);
    return point_value[points - 1][column];
  endfunction

  // input to ring frequency
  function automatic real ring_frequency(real voltage);
    real x = scaled(voltage);
    if (!in_range(voltage)) return between(FREQUENCY, voltage);
    return frequency_fit[0] + x * (frequency_fit[1] + x * (frequency_fit[2] + x * frequency_fit[3]));
  endfunction

  // share of a period spent in a phase, from the crossing that enters it, over the
  // sum of the shares, which the last fit and column hold
  function automatic real step_share(int phase, real voltage);
    real x = scaled(voltage);
    if (!in_range(voltage)) return between(SHARE + phase, voltage) / between(SHARE + PHASES, voltage);
    return (share_fit[phase][0] + x * (share_fit[phase][1] + x * share_fit[phase][2])) /
           (share_fit[PHASES][0] + x * (share_fit[PHASES][1] + x * share_fit[PHASES][2]));
  endfunction

  // input to analog supply current
  function automatic real supply(real voltage);
    real x = scaled(voltage);
    if (!in_range(voltage)) return between(SUPPLY, voltage);
    return supply_fit[0] + x * (supply_fit[1] + x * supply_fit[2]);
  endfunction

  function automatic logic [6:0] tap_state(int phase);
    logic [6:0] full = '1;
    logic [6:0] y = (phase <= 7) ? full >> (7 - phase) : full << (phase - 7);
    return y ^ ODD_TAPS;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real uniform();
    return $dist_uniform(seed, -1000000, 1000000) / 1.0e6;
  endfunction

  // parameter file
  initial begin
    string path;
    string key;
    int file;
    int phase;
    int status;
    real coefficient[3];
    real number;

    if (!$value$plusargs("model=%s", path)) $fatal(1, "kabru_model: no +model=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kabru_model: cannot open %s", path);
    while ($fscanf(file, "%s", key) == 1) begin
      status = 1;
      if (key.substr(0, 0) == "#")
        void'($fgets(key, file));
      else if (key == "trim_code")
        status = $fscanf(file, "%d", trim_code);
      else if (key == "vin_range")
        status = $fscanf(file, "%f %f", vin_low, vin_high);
      else if (key == "frequency_fit")
        status = $fscanf(file, "%f %f %f %f", frequency_fit[0], frequency_fit[1], frequency_fit[2], frequency_fit[3]);
      else if (key == "supply_fit")
        status = $fscanf(file, "%f %f %f", supply_fit[0], supply_fit[1], supply_fit[2]);
      else if (key == "share_fit") begin
        status = $fscanf(file, "%d", phase);
        if (status != 1 || phase < 0 || phase >= PHASES) $fatal(1, "kabru_model: bad share_fit phase in %s", path);
        status = $fscanf(file, "%f %f %f", coefficient[0], coefficient[1], coefficient[2]);
        for (int i = 0; i < 3; i++) share_fit[phase][i] = coefficient[i];
      end
      else if (key == "point") begin
        if (points == POINTS) $fatal(1, "kabru_model: more than %0d points in %s", POINTS, path);
        status = $fscanf(file, "%f", number);
        point_input[points] = number;
        for (int column = 0; column < SHARE + PHASES && status == 1; column++) begin
          status = $fscanf(file, "%f", number);
          point_value[points][column] = number;
        end
        if (points > 0 && !(point_input[points] > point_input[points - 1]))
          $fatal(1, "kabru_model: point inputs in %s do not rise", path);
        points++;
      end
      else if (key == "diffusion")
        status = $fscanf(file, "%f", diffusion);
      else if (key == "aperture")
        status = $fscanf(file, "%f", aperture);
      else if (key == "seed")
        status = $fscanf(file, "%d", seed);
      else
        $fatal(1, "kabru_model: unknown key %s in %s", key, path);
      if (status < 1) $fatal(1, "kabru_model: no value for %s in %s", key, path);
    end
    $fclose(file);

    // the bench may widen the sampling window
    void'($value$plusargs("aperture=%f", aperture));
    void'($value$plusargs("seed=%d", seed));

    if (!(vin_high > vin_low) || points < 2 || diffusion < 0.0 || aperture < 0.0)
      $fatal(1, "kabru_model: range, points or noise in %s are not valid", path);
    for (int i = 0; i < 3; i++) begin
      share_fit[PHASES][i] = 0.0;
      for (int p = 0; p < PHASES; p++) share_fit[PHASES][i] += share_fit[p][i];
    end
    for (int k = 0; k < points; k++) begin
      point_value[k][SHARE + PHASES] = 0.0;
      for (int p = 0; p < PHASES; p++) point_value[k][SHARE + PHASES] += point_value[k][SHARE + p];
    end
    loaded = 1'b1;
  end

  // ring state: true crossings, and the nominal times of the last output edges
  int      phase = STOPPED_PHASE;
  longint  crossings = 0;
  realtime edge_time[HISTORY];
  int      generation = 0;

  initial taps = tap_state(STOPPED_PHASE);

  // A tap's edge reaches the sampler one aperture after the crossing, moved by up
  // to an aperture either way, so the sampler can resolve a state caught mid-edge
  // either way and neighbouring edges can arrive out of order (a bubble).
  task automatic drive_edge(int bit_index, logic level, real delay_ns, int owner);
    #(delay_ns);
    if (owner == generation) taps[bit_index] = level;
  endtask

  always begin : ring
    real frequency;
    real remaining;
    int  entering;
    int  moving;
    real offset;
    logic [6:0] change;
    logic [6:0] state;

    wait (loaded && en === 1'b1);
    if (trim !== 2'(trim_code))
      $fatal(1, "kabru_model: trim %b, but the parameters are for trim code %0d", trim, trim_code);

    while (en === 1'b1) begin
      // one step of phase, with white frequency noise: at a steady frequency f the
      // step lasts share / f plus a normal term of variance D share / f
      entering = (phase + 1) % PHASES;
      frequency = ring_frequency(vin);
      remaining = step_share(phase, vin);
      if (frequency > 0.0) remaining += $sqrt(diffusion * remaining * frequency) * normal();
      if (remaining < 0.0) remaining = 0.0;

      // the phase grows at the frequency of the moment
      while (!(frequency > 0.0 && remaining <= frequency * READ_INTERVAL_S)) begin
        #(READ_INTERVAL_S * 1.0e9);
        if (frequency > 0.0) remaining -= frequency * READ_INTERVAL_S;
        frequency = ring_frequency(vin);
      end
      #(remaining / frequency * 1.0e9);
      if (en !== 1'b1) break;

      phase = entering;
      crossings++;
      edge_time[crossings % HISTORY] = $realtime + aperture * 1.0e9;
      state = tap_state(phase);
      change = state ^ tap_state((phase + PHASES - 1) % PHASES);
      for (int i = 0; i < 7; i++) if (change[i]) moving = i;
      offset = aperture * (1.0 + uniform());
      fork
        drive_edge(moving, state[moving], offset * 1.0e9, generation);
      join_none
    end
  end

  // en low stops the ring in its static state
  always @(negedge en) begin
    disable ring;
    generation++;
    phase = STOPPED_PHASE;
    taps = tap_state(STOPPED_PHASE);
  end

  always @(vin or en or loaded)
    supply_current = (loaded && en === 1'b1) ? supply(vin) : 0.0;

  // nominal output edges up to a time, and those within an aperture of it
  function automatic longint edges_before(realtime when);
    longint count = crossings;
    for (int back = 0; back < HISTORY && back < crossings; back++)
      if (edge_time[(crossings - back) % HISTORY] > when) count--;
    return count;
  endfunction

  function automatic int edges_near(realtime when);
    int count = 0;
    for (int back = 0; back < HISTORY && back < crossings; back++)
      if (edge_time[(crossings - back) % HISTORY] > when - aperture * 1.0e9 &&
          edge_time[(crossings - back) % HISTORY] < when + aperture * 1.0e9) count++;
    return count;
  endfunction

endmodule
