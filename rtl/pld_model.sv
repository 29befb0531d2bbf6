// Real-number detector model

`timescale 1ns / 1ps

module pld_model (
    input  real        rf_dbm,
    input  real        offset_mv,
    input  logic [6:0] trim,
    input  logic       half,
    input  logic       short,
    input  logic       clkc,
    output logic       cmp,
    output real        vout
);

  localparam int Stages = 6;
  localparam int MaxRows = 256;
  localparam real NoSignalDbm = -150.0;
  localparam real SourceOhm = 50.0;
  localparam real MaxStepNs = 0.5;

  // Parameters of one corner
  string corner = "";
  real   input_gain_db;
  real   stage_gain_db[1:Stages];
  real   stage_limit_mv[1:Stages];
  real   rect_drive_mv[0:Stages][0:MaxRows-1];
  real   rect_current_ua[0:Stages][0:MaxRows-1];
  int    rect_rows[0:Stages];
  real   filter_ohm;
  real   filter_tau_ns;
  real   noise_uv;
  real   offset_uv;
  real   lsb_uv = 156.25;
  bit    loaded = 1'b0;

  // Amplitudes of the last update, for benches that probe them
  real   amplitude_mv[0:Stages];
  real   current_ua;

  string params_path;
  int    line_number;

  initial cmp = 1'b0;

  // Read the parameter file
  // Scalar keys are numbered so that the optional lsb_uv comes last.

  localparam int ScalarKeys = 7;

  function string scalar_name(input int index);
    case (index)
      0: return "corner";
      1: return "input_gain_db";
      2: return "filter_ohm";
      3: return "filter_tau_ns";
      4: return "noise_uv";
      5: return "offset_uv";
      default: return "lsb_uv";
    endcase
  endfunction

  function int scalar_index(input string key);
    for (int i = 0; i < ScalarKeys; i++)
      if (key == scalar_name(i)) return i;
    return -1;
  endfunction

  task automatic fail(input string message);
    $display("pld_model: error: %s", message);
    $fatal(1);
  endtask

  task automatic fail_line(input string message);
    fail($sformatf("%s line %0d: %s", params_path, line_number, message));
  endtask

  task automatic read_params(input string path);
    integer     file;
    string      line;
    string      key;
    string      word;
    string      extra;
    real        value;
    real        first;
    real        second;
    int         index;
    int         fields;
    bit         seen[0:ScalarKeys-1];
    bit         stage_seen[1:Stages];

    params_path = path;
    line_number = 0;
    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open the parameter file %s", path));
    foreach (seen[k]) seen[k] = 1'b0;
    foreach (rect_rows[k]) rect_rows[k] = 0;
    foreach (stage_seen[k]) stage_seen[k] = 1'b0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", key) < 1) continue;
      if (key.substr(0, 0) == "#") continue;

      // Dispatch with if rather than case, because Icarus 13 compares strings in a case as empty vectors.
      if (key == "corner") begin
        fields = $sscanf(line, "%s %s %s", key, word, extra);
        if (fields != 2) fail_line("corner takes one name");
        if (seen[0]) fail_line("corner given twice");
        seen[0] = 1'b1;
        corner = word;
      end else if (scalar_index(key) > 0) begin
        index = scalar_index(key);
        fields = $sscanf(line, "%s %f %s", key, value, extra);
        if (fields != 2) fail_line($sformatf("%s takes one number", key));
        if (seen[index]) fail_line($sformatf("%s given twice", key));
        seen[index] = 1'b1;
        case (index)
          1:       input_gain_db = value;
          2:       filter_ohm = value;
          3:       filter_tau_ns = value;
          4:       noise_uv = value;
          5:       offset_uv = value;
          default: lsb_uv = value;
        endcase
      end else if (key == "stage") begin
        fields = $sscanf(line, "%s %d %f %f %s", key, index, first, second, extra);
        if (fields != 4) fail_line("stage takes K GAIN_DB LIMIT_MV");
        if (index < 1 || index > Stages) fail_line($sformatf("stage %0d is not 1 to %0d", index, Stages));
        if (stage_seen[index]) fail_line($sformatf("stage %0d given twice", index));
        if (second <= 0.0) fail_line($sformatf("stage %0d limit %g mV is not positive", index, second));
        stage_seen[index] = 1'b1;
        stage_gain_db[index] = first;
        stage_limit_mv[index] = second;
      end else if (key == "rect") begin
        fields = $sscanf(line, "%s %d %f %f %s", key, index, first, second, extra);
        if (fields != 4) fail_line("rect takes K DRIVE_MV CURRENT_UA");
        if (index < 0 || index > Stages) fail_line($sformatf("rect %0d is not 0 to %0d", index, Stages));
        if (rect_rows[index] == MaxRows) fail_line($sformatf("rect %0d has more than %0d rows", index, MaxRows));
        if (rect_rows[index] > 0 && first <= rect_drive_mv[index][rect_rows[index]-1])
          fail_line($sformatf("rect %0d drive %g mV does not rise above %g mV", index, first,
                              rect_drive_mv[index][rect_rows[index]-1]));
        rect_drive_mv[index][rect_rows[index]] = first;
        rect_current_ua[index][rect_rows[index]] = second;
        rect_rows[index]++;
      end else begin
        fail_line($sformatf("unknown key '%s'", key));
      end
    end
    $fclose(file);

    // Check that the set is whole
    if (line_number == 0) fail($sformatf("%s is empty", path));
    for (int i = 0; i < ScalarKeys - 1; i++)
      if (!seen[i]) fail($sformatf("%s: %s is missing", path, scalar_name(i)));
    for (int k = 1; k <= Stages; k++)
      if (!stage_seen[k]) fail($sformatf("%s: stage %0d is missing", path, k));
    for (int k = 0; k <= Stages; k++) begin
      if (rect_rows[k] < 3) fail($sformatf("%s: rect %0d has %0d rows, fewer than 3", path, k, rect_rows[k]));
      if (rect_drive_mv[k][0] != 0.0) fail($sformatf("%s: rect %0d has no row at 0 mV", path, k));
    end
    if (filter_ohm <= 0.0) fail($sformatf("%s: filter_ohm %g is not positive", path, filter_ohm));
    if (filter_tau_ns < 0.02) fail($sformatf("%s: filter_tau_ns %g is below 0.02 ns", path, filter_tau_ns));
    if (noise_uv < 0.0) fail($sformatf("%s: noise_uv %g is negative", path, noise_uv));
    if (lsb_uv <= 0.0) fail($sformatf("%s: lsb_uv %g is not positive", path, lsb_uv));
  endtask

  // Trim at the chain input, v_dc = offset - (trim - 64 - half/2) * lsb
  function automatic real v_dc_mv();
    return offset_mv - (real'(trim) - 64.0 - (half ? 0.5 : 0.0)) * lsb_uv / 1000.0;
  endfunction

  // Rectifier K by linear interpolation, held above the table
  function automatic real rect_ua(input int k, input real drive);
    int last;
    last = rect_rows[k] - 1;
    if (drive >= rect_drive_mv[k][last]) return rect_current_ua[k][last];
    for (int row = 1; row <= last; row++)
      if (drive < rect_drive_mv[k][row])
        return rect_current_ua[k][row-1] + (drive - rect_drive_mv[k][row-1])
               * (rect_current_ua[k][row] - rect_current_ua[k][row-1])
               / (rect_drive_mv[k][row] - rect_drive_mv[k][row-1]);
    return rect_current_ua[k][0];
  endfunction

  // Sum of the rectifier currents for a signal amplitude at the chain input
  task automatic detect(input real signal_mv);
    real noise_mv;
    real dc_mv;
    real gain;

    // Noise and offset added as power, a0 = sqrt(a^2 + 2 n^2 + 2 v_dc^2)
    noise_mv = noise_uv / 1000.0;
    dc_mv = v_dc_mv();
    amplitude_mv[0] = $sqrt(signal_mv ** 2 + 2.0 * noise_mv ** 2 + 2.0 * dc_mv ** 2);

    // Limiting stages, a_K = limit_K tanh(A_K a_K-1 / limit_K)
    for (int k = 1; k <= Stages; k++) begin
      gain = 10.0 ** (stage_gain_db[k] / 20.0);
      amplitude_mv[k] = stage_limit_mv[k] * $tanh(gain * amplitude_mv[k-1] / stage_limit_mv[k]);
    end

    // Rectifiers, rect0 on the chain input and rect K on stage K's input
    current_ua = rect_ua(0, amplitude_mv[0]);
    for (int k = 1; k <= Stages; k++) current_ua += rect_ua(k, amplitude_mv[k-1]);
  endtask

  // Signal amplitude at the chain input, a = sqrt(2 R P) * 10^(G/20)
  function automatic real signal_mv();
    real power_w;
    if (short || rf_dbm < NoSignalDbm) return 0.0;
    power_w = 10.0 ** ((rf_dbm - 30.0) / 10.0);
    return $sqrt(2.0 * SourceOhm * power_w) * 1000.0 * 10.0 ** (input_gain_db / 20.0);
  endfunction

  // Latch while calibrating
  // The decision is noiseless. The chain's noise during calibration is a .noise estimate of its own.
  always @(posedge clkc)
    if (short === 1'b1) cmp <= (^{trim, half} === 1'bx) ? 1'bx : (v_dc_mv() > 0.0);

  // Output low-pass on a fixed step, exact for an input held over the step
  // vout is NaN without a parameter file, so that any use of it shows. It is
  // held while a control input is unknown, as before the controller's first reset.
  initial begin
    real step_ns;
    real decay;

    vout = 0.0 / 0.0;
    if ($value$plusargs("params=%s", params_path)) begin
      read_params(params_path);
      step_ns = $floor(1000.0 * ((filter_tau_ns / 20.0 < MaxStepNs) ? filter_tau_ns / 20.0 : MaxStepNs)) / 1000.0;
      decay = $exp(-step_ns / filter_tau_ns);
      vout = 0.0;
      loaded = 1'b1;
      forever begin
        #(step_ns);
        if (^{trim, half, short} !== 1'bx) begin
          detect(signal_mv());
          vout = filter_ohm * current_ua * 1.0e-6 + (vout - filter_ohm * current_ua * 1.0e-6) * decay;
        end
      end
    end
  end

  // Refuse an RF level without a parameter file
  always @(rf_dbm)
    if (!$test$plusargs("params=") && rf_dbm >= NoSignalDbm)
      fail($sformatf("rf_dbm %g with no +params file, so the RF path has no parameters", rf_dbm));

endmodule
