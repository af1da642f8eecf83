// ============================================================================
// sar_outputs.svh    names of the logic's output bits, for the testbenches
// ============================================================================
function automatic string output_name(input int position);
  case (position)
    23: return "sel";
    22: return "rst";
    21: return "clamp";
    20: return "az_sh";
    19: return "xfer";
    18: return "hold";
    17: return "az";
    16: return "rel0";
    15: return "rel1";
    14: return "rel2";
    13: return "latch";
    12, 11, 10, 9: return $sformatf("code[%0d]", position - 9);
    8, 7, 6, 5: return $sformatf("trim_q[%0d]", position - 5);
    4, 3, 2, 1: return $sformatf("dout[%0d]", position - 1);
    default: return "valid";
  endcase
endfunction
