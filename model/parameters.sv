`timescale 1ns / 1fs

package model_parameters;

  function automatic real need(input string key);
    real value;
    if (!$value$plusargs({key, "=%f"}, value)) $fatal(1, "missing parameter %s", key);
    return value;
  endfunction

  function automatic int need_int(input string key);
    return $rtoi(need(key) + 0.5);
  endfunction

  // seconds to the model's time unit (ns)
  function automatic real ns(input real seconds);
    return seconds * 1e9;
  endfunction

  function automatic void assertion_failed(input string message);
    $display("ASSERTION FAILED at %0.3f ns: %s", $realtime, message);
  endfunction

endpackage
