// Case bookkeeping and shards of the logic testbenches, included inside each testbench module.
// Each testbench counts its cases and failures, and the bench runs it in shards:
// each process runs the power-up case and the case groups whose number falls to its shard.

string case_name;
int    cases = 0;
int    failures = 0;
int    case_failures, checked, dropped;

// Shards, set by the plusargs +shard and +shards
int shard = 0;
int shards = 1;

function automatic bit in_shard(input int group);
    in_shard = group % shards == shard;
endfunction

task automatic read_shard;
    void'($value$plusargs("shard=%d", shard));
    void'($value$plusargs("shards=%d", shards));
    if (shards < 1 || shard < 0 || shard >= shards)
        $fatal(1, "shard %0d of %0d does not exist", shard, shards);
endtask

task automatic start_case(input string name);
    case_name     = name;
    case_failures = 0;
    checked       = 0;
    dropped       = 0;
    $display("%s: started at %.3f ms", name, $realtime * 1e-6);
endtask

function automatic void fail(input string message);
    case_failures++;
    failures++;
    $display("  FAIL %s", message);
endfunction

task automatic end_case;
    cases++;
    $display("case %s: %s, %0d failures, %0d checked, %0d dropped", case_name,
             case_failures == 0 ? "pass" : "FAIL", case_failures, checked, dropped);
endtask
