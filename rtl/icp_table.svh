// Interim pump code table, to be replaced by the table that benches/icptable.py generates.
// Code = 14 N / 16, rounded, in every band.
function automatic [4:0] icp_table(input [4:0] n, input [2:0] band);
  case ({n, band})
    {5'd10, 3'd0}: icp_table = 5'd9;
    {5'd10, 3'd1}: icp_table = 5'd9;
    {5'd10, 3'd2}: icp_table = 5'd9;
    {5'd10, 3'd3}: icp_table = 5'd9;
    {5'd10, 3'd4}: icp_table = 5'd9;
    {5'd10, 3'd5}: icp_table = 5'd9;
    {5'd10, 3'd6}: icp_table = 5'd9;
    {5'd10, 3'd7}: icp_table = 5'd9;
    {5'd12, 3'd0}: icp_table = 5'd11;
    {5'd12, 3'd1}: icp_table = 5'd11;
    {5'd12, 3'd2}: icp_table = 5'd11;
    {5'd12, 3'd3}: icp_table = 5'd11;
    {5'd12, 3'd4}: icp_table = 5'd11;
    {5'd12, 3'd5}: icp_table = 5'd11;
    {5'd12, 3'd6}: icp_table = 5'd11;
    {5'd12, 3'd7}: icp_table = 5'd11;
    {5'd14, 3'd0}: icp_table = 5'd12;
    {5'd14, 3'd1}: icp_table = 5'd12;
    {5'd14, 3'd2}: icp_table = 5'd12;
    {5'd14, 3'd3}: icp_table = 5'd12;
    {5'd14, 3'd4}: icp_table = 5'd12;
    {5'd14, 3'd5}: icp_table = 5'd12;
    {5'd14, 3'd6}: icp_table = 5'd12;
    {5'd14, 3'd7}: icp_table = 5'd12;
    {5'd16, 3'd0}: icp_table = 5'd14;
    {5'd16, 3'd1}: icp_table = 5'd14;
    {5'd16, 3'd2}: icp_table = 5'd14;
    {5'd16, 3'd3}: icp_table = 5'd14;
    {5'd16, 3'd4}: icp_table = 5'd14;
    {5'd16, 3'd5}: icp_table = 5'd14;
    {5'd16, 3'd6}: icp_table = 5'd14;
    {5'd16, 3'd7}: icp_table = 5'd14;
    default: icp_table = 5'd14;
  endcase
endfunction
