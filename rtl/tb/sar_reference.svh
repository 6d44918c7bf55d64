// The SAR's trim code for an offset in trim steps: the highest code that leaves a positive
// residual, 0 below the range. Included inside the testbenches' modules, which define TRIM_MID.
function automatic int expected_code(real offset_steps);
  for (int code = 63; code >= 0; code--)
    if (offset_steps - real'(code - TRIM_MID) > 0.0) return code;
  return 0;
endfunction
