// Column model parameter reader

// Split a line into words
string line_words [$];

task automatic split_words(input string line);
  string word;
  byte   letter;
  line_words.delete();
  word = "";
  for (int i = 0; i < line.len(); i++) begin
    letter = line[i];
    if (letter == " " || letter == "\t" || letter == "\n" || letter == 8'd13) begin
      if (word.len() > 0)
        line_words.push_back(word);
      word = "";
    end else begin
      word = {word, string'(letter)};
    end
  end
  if (word.len() > 0)
    line_words.push_back(word);
endtask

// Check a word as a decimal number with an optional exponent
function automatic bit is_number(input string word);
  int  i;
  int  digits;
  int  exponent_digits;
  byte letter;
  i = 0;
  digits = 0;
  if (word.len() == 0)
    return 1'b0;
  letter = word[0];
  if (letter == "+" || letter == "-")
    i++;
  while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
    i++;
    digits++;
  end
  if (i < word.len() && word[i] == ".") begin
    i++;
    while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
      i++;
      digits++;
    end
  end
  if (digits == 0)
    return 1'b0;
  if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
    i++;
    if (i < word.len() && (word[i] == "+" || word[i] == "-"))
      i++;
    exponent_digits = 0;
    while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
      i++;
      exponent_digits++;
    end
    if (exponent_digits == 0)
      return 1'b0;
  end
  return i == word.len();
endfunction

function automatic bit is_integer(input string word);
  for (int i = 0; i < word.len(); i++)
    if (word[i] < "0" || word[i] > "9")
      return 1'b0;
  return word.len() > 0;
endfunction

// Read one number in a sane range, or stop
function automatic real number_in(input string where, input string name, input string word,
                                  input real lowest, input real highest);
  real value;
  if (!is_number(word))
    $fatal(1, "%s: %s value '%s' is not a number", where, name, word);
  value = word.atoreal();
  if (value < lowest || value > highest)
    $fatal(1, "%s: %s value %g lies outside %g .. %g", where, name, value, lowest, highest);
  return value;
endfunction

// Check the count of values on a line
function automatic void expect_count(input string where, input string name, input int count,
                                     input int wanted);
  if (count != wanted)
    $fatal(1, "%s: %s has %0d values, expected %0d", where, name, count, wanted);
endfunction

task read_parameters(input string path);
  int    file;
  int    line_number;
  int    points;
  string line;
  string where;
  string name;
  string words[$];
  string seen[$];
  real   fine_values[$];
  int    fine_start [TRIM_CODES];
  int    fine_count [TRIM_CODES];
  string fine_where [TRIM_CODES];
  int    code;

  file = $fopen(path, "r");
  if (file == 0)
    $fatal(1, "column_model: cannot open parameter file %s", path);

  for (int i = 0; i < TRIM_CODES; i++)
    fine_count[i] = -1;
  line_number = 0;
  points = 0;

  // Take the coarse gain as 1 at every step unless the file gives it
  foreach (coarse_gain[i])
    coarse_gain[i] = 1.0;

  // Read each line by its name
  while (!$feof(file)) begin
    line = "";
    if ($fgets(line, file) == 0)
      break;
    line_number++;
    split_words(line);
    if (line_words.size() == 0)
      continue;
    name = line_words[0];
    if (name[0] == "#")
      continue;
    where = $sformatf("%s:%0d", path, line_number);
    words.delete();
    for (int i = 1; i < line_words.size(); i++)
      words.push_back(line_words[i]);

    if (name != "fine_mv") begin
      foreach (seen[i])
        if (seen[i] == name)
          $fatal(1, "%s: %s given twice", where, name);
      seen.push_back(name);
    end

    if (name == "corner") begin
        expect_count(where, name, words.size(), 1);
        corner = words[0];
    end else if (name == "seed") begin
        expect_count(where, name, words.size(), 1);
        if (!is_integer(words[0]) || words[0].len() > 9)
          $fatal(1, "%s: seed '%s' is not a whole number below 1e9", where, words[0]);
        seed = words[0].atoi();
    end else if (name == "offset_mv") begin
        expect_count(where, name, words.size(), 1);
        offset_mv = number_in(where, name, words[0], -50.0, 50.0);
    end else if (name == "decision_mv") begin
        expect_count(where, name, words.size(), 1);
        decision_mv = number_in(where, name, words[0], 0.1, 100.0);
    end else if (name == "fine_delay_ns") begin
        expect_count(where, name, words.size(), 1);
        fine_delay_ns = number_in(where, name, words[0], 0.0, 200.0);
    end else if (name == "noise_uv") begin
        expect_count(where, name, words.size(), 1);
        noise_uv = number_in(where, name, words[0], 0.0, 5000.0);
    end else if (name == "ktc_uv") begin
        expect_count(where, name, words.size(), 1);
        ktc_uv = number_in(where, name, words[0], 0.0, 5000.0);
    end else if (name == "pedestal_mv") begin
        expect_count(where, name, words.size(), STEPS);
        foreach (words[i])
          pedestal_mv[i] = number_in(where, name, words[i], -30.0, 30.0);
    end else if (name == "coarse_gain") begin
        expect_count(where, name, words.size(), STEPS);
        foreach (words[i])
          coarse_gain[i] = number_in(where, name, words[i], 0.5, 2.0);
    end else if (name == "residue_mv") begin
        if (words.size() < 2 || words.size() > 256)
          $fatal(1, "%s: residue_mv has %0d values, expected 2 to 256", where, words.size());
        points = words.size();
        residue_mv = new[points];
        foreach (words[i]) begin
          residue_mv[i] = number_in(where, name, words[i], -100.0, 200.0);
          if (i > 0 && residue_mv[i] <= residue_mv[i - 1])
            $fatal(1, "%s: residue_mv is not ascending at value %0d", where, i + 1);
        end
    end else if (name == "fine_mv") begin
        if (words.size() < 3)
          $fatal(1, "%s: fine_mv needs a code and at least two values", where);
        if (!is_integer(words[0]) || words[0].len() > 2 || words[0].atoi() >= TRIM_CODES)
          $fatal(1, "%s: fine_mv code '%s' is not 0 .. 63", where, words[0]);
        code = words[0].atoi();
        if (fine_count[code] >= 0)
          $fatal(1, "%s: fine_mv code %0d given twice", where, code);
        fine_start[code] = fine_values.size();
        fine_count[code] = words.size() - 1;
        fine_where[code] = where;
        for (int i = 1; i < words.size(); i++)
          fine_values.push_back(number_in(where, "fine_mv", words[i], -200.0, 300.0));
    end else begin
      $fatal(1, "%s: unknown name '%s'", where, name);
    end
  end
  $fclose(file);
  if (line_number == 0)
    $fatal(1, "column_model: parameter file %s is empty", path);

  // Check that every name is present
  begin
    string required[$];
    bit    found;
    required = '{"corner", "seed", "offset_mv", "decision_mv", "fine_delay_ns", "noise_uv",
                 "ktc_uv", "pedestal_mv", "residue_mv"};
    foreach (required[r]) begin
      found = 1'b0;
      foreach (seen[i])
        if (seen[i] == required[r])
          found = 1'b1;
      if (!found)
        $fatal(1, "%s: %s is missing", path, required[r]);
    end
  end

  // Lay out the fine table by code
  fine_table = new[TRIM_CODES * points];
  for (int c = 0; c < TRIM_CODES; c++) begin
    if (fine_count[c] < 0)
      $fatal(1, "%s: fine_mv line for code %0d is missing", path, c);
    expect_count(fine_where[c], $sformatf("fine_mv code %0d", c), fine_count[c], points);
    for (int i = 0; i < points; i++)
      fine_table[c * points + i] = fine_values[fine_start[c] + i];
  end
endtask
