// ============================================================================
// check_pkg.sv            named checks and their failure counts
// ============================================================================
`timescale 1ns / 1ps

package check_pkg;

  string names     [$];
  int    evaluated [$];
  int    failed    [$];

  localparam int SHOWN_FAILURES = 5;

  function automatic int declare(input string name);
    names.push_back(name);
    evaluated.push_back(0);
    failed.push_back(0);
    return names.size() - 1;
  endfunction

  function automatic void check(input int id, input bit ok, input string detail);
    evaluated[id]++;
    if (!ok) begin
      failed[id]++;
      if (failed[id] <= SHOWN_FAILURES)
        $display("FAIL %s at %0.3f ns: %s", names[id], $realtime, detail);
    end
  endfunction

  // A check that never ran proves nothing, so it counts as one failure.
  function automatic void report(input string test);
    int total;
    total = 0;
    for (int id = 0; id < names.size(); id++) begin
      if (evaluated[id] == 0) begin
        $display("FAIL %s: never evaluated", names[id]);
        failed[id] = 1;
      end
      $display("check %-20s %7d evaluated %5d failed", names[id], evaluated[id], failed[id]);
      total += failed[id];
    end
    $display("%s: %0d failures", test, total);
  endfunction

endpackage
