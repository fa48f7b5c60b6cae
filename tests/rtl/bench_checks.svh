// Bench checks and the outcome of a conversion

  // Record one check
  task automatic check(input logic ok, input string what);
    checks++;
    if (ok) $display("ok   %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic string outcome();
    string text;
    text = $sformatf("code %0d", code);
    if (ovr) text = {text, " OVR"};
    if (undr) text = {text, " UNDR"};
    if (err) text = {text, " ERR"};
    return text;
  endfunction
