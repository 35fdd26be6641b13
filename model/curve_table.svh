// Reads a DC curve of "v i" lines into the table of the block that includes it.

  localparam integer TABLE_SIZE = 512;

  real table_v [0:TABLE_SIZE-1];
  real table_i [0:TABLE_SIZE-1];
  integer table_count = 0;   // set once the whole file is read

  // LINE FILTER
  function automatic bit blank_or_comment(input string line);
    byte character;
    for (int k = 0; k < line.len(); k++) begin
      character = line[k];
      if (character == "#")
        return 1;
      if (character != " " && character != "\t" && character != "\n" && character != "\r")
        return 0;
    end
    return 1;
  endfunction

  // READ
  task automatic read_table(input string path);
    integer handle, fields, count, line_number;
    string line;
    real v, i;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "%m: cannot open %s", path);

    count = 0;
    line_number = 0;
    while ($fgets(line, handle) != 0) begin
      line_number++;
      if (!blank_or_comment(line)) begin
        fields = $sscanf(line, "%f %f", v, i);
        if (fields != 2)
          $fatal(1, "%m: %s line %0d is not \"v i\"", path, line_number);
        if (count == TABLE_SIZE)
          $fatal(1, "%m: %s has more than %0d points", path, TABLE_SIZE);
        if (count > 0 && v <= table_v[count - 1])
          $fatal(1, "%m: %s line %0d, v does not increase", path, line_number);
        table_v[count] = v;
        table_i[count] = i;
        count++;
      end
    end
    $fclose(handle);

    if (count == 0)
      $fatal(1, "%m: %s has no points", path);
    table_count = count;
  endtask
