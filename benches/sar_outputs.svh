// ============================================================================
// sar_outputs.svh    names of the logic's output bits, for the testbenches
// ============================================================================
function automatic string output_name(input int position);
  case (position)
    33: return "sel";
    32: return "rst";
    31: return "clamp";
    30: return "az_sh";
    29: return "xfer";
    28: return "hold";
    27: return "az";
    26: return "rel0";
    25: return "rel1";
    24: return "rel2";
    23: return "latch";
    22, 21, 20, 19: return $sformatf("code[%0d]", position - 19);
    18, 17, 16, 15: return $sformatf("trim_q[%0d]", position - 15);
    14, 13, 12, 11: return $sformatf("dout[%0d]", position - 11);
    10: return "valid";
    9, 8, 7, 6, 5: return $sformatf("step_p[%0d]", position - 5);
    default: return $sformatf("step_n[%0d]", position);
  endcase
endfunction
