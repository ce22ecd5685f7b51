// Loop parameters from the +params file, each interpolated quadratically at the die temperature.
`timescale 1ns/1fs

module loop_parameters (
  input  real temperature,  // C
  output real fref,         // Hz
  output real vcm,          // V
  output real osc_a,        // 1/Hz^2
  output real osc_b,        // 1/Hz^2 a coarse step
  output real osc_c,        // 1/Hz^2 a fine step
  output real kvp,          // Hz/V
  output real kvp2,         // Hz/V^2
  output real pp_step_pos,  // V/s
  output real pp_step_neg,  // V/s
  output real pp_offset,    // V
  output real pp_clip,      // s
  output real pp_pole,
  output real bb_offset     // s
);

  localparam int NAMES = 14;

  string names [NAMES] = '{"temps", "fref", "vcm", "osc_a", "osc_b", "osc_c", "kvp", "kvp2",
                           "pp_step_pos", "pp_step_neg", "pp_offset", "pp_clip", "pp_pole", "bb_offset"};
  int    counts[NAMES] = '{3, 1, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 1};

  real   entries[NAMES][3];
  bit    given[NAMES];
  bit    loaded = 0;
  string words[$];  // of the line being read

  function automatic int index_of(input string name);
    for (int k = 0; k < NAMES; k++)
      if (names[k] == name) return k;
    return -1;
  endfunction

  // Lagrange quadratic through the three temperatures of the temps line.
  function automatic real at_temperature(input int k, input real t);
    real t1, t2, t3;
    t1 = entries[0][0];
    t2 = entries[0][1];
    t3 = entries[0][2];
    return entries[k][0] * (t - t2) * (t - t3) / ((t1 - t2) * (t1 - t3))
         + entries[k][1] * (t - t1) * (t - t3) / ((t2 - t1) * (t2 - t3))
         + entries[k][2] * (t - t1) * (t - t2) / ((t3 - t1) * (t3 - t2));
  endfunction

  // LINE READING
  // Words of a line: blanks are space, tab, CR and LF, and # starts a comment.
  task automatic split(input string line);
    string word;
    byte   c;
    int    stop;
    words = {};
    word  = "";
    stop  = line.len();
    for (int i = line.len() - 1; i >= 0; i--)
      if (line[i] == 8'd35) stop = i;
    for (int i = 0; i < stop; i++) begin
      c = line[i];
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, string'(c)};
    end
    if (word.len() > 0) words.push_back(word);
  endtask

  task automatic number(input string word, output real value, output bit ok);
    string rest;
    ok = $sscanf(word, "%g%s", value, rest) == 1;
  endtask

  task automatic load(input string path);
    int     fd;
    int     line_number;
    int     k;
    string  line;
    real    value;
    bit     ok;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split(line);
      if (words.size() == 0) continue;
      k = index_of(words[0]);
      if (k < 0) $fatal(1, "params: %s line %0d: unknown name %s", path, line_number, words[0]);
      if (given[k]) $fatal(1, "params: %s line %0d: %s given twice", path, line_number, words[0]);
      if (words.size() != counts[k] + 1)
        $fatal(1, "params: %s line %0d: %s takes %0d values, not %0d", path, line_number, words[0], counts[k], words.size() - 1);
      for (int v = 0; v < counts[k]; v++) begin
        number(words[v + 1], value, ok);
        if (!ok)
          $fatal(1, "params: %s line %0d: %s is not a number", path, line_number, words[v + 1]);
        entries[k][v] = value;
      end
      given[k] = 1;
    end
    $fclose(fd);
    for (k = 0; k < NAMES; k++)
      if (!given[k]) $fatal(1, "params: %s has no %s line", path, names[k]);
    if (entries[0][0] >= entries[0][1] || entries[0][1] >= entries[0][2])
      $fatal(1, "params: %s: the temps must rise", path);
    if (entries[1][0] <= 0) $fatal(1, "params: %s: fref must be positive", path);
  endtask

  // OUTPUTS AT THE TEMPERATURE
  task automatic update();
    fref        = entries[1][0];
    bb_offset   = entries[13][0];
    vcm         = at_temperature(2, temperature);
    osc_a       = at_temperature(3, temperature);
    osc_b       = at_temperature(4, temperature);
    osc_c       = at_temperature(5, temperature);
    kvp         = at_temperature(6, temperature);
    kvp2        = at_temperature(7, temperature);
    pp_step_pos = at_temperature(8, temperature);
    pp_step_neg = at_temperature(9, temperature);
    pp_offset   = at_temperature(10, temperature);
    pp_clip     = at_temperature(11, temperature);
    pp_pole     = at_temperature(12, temperature);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "params: give the parameter file as +params=FILE");
    load(path);
    loaded = 1;
    update();
  end

  always @(temperature)
    if (loaded) update();

endmodule
