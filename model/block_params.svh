// Model parameters from the block simulations (params.svh, written by tools/model_bench.py)
`define BLOCK_PARAMS \
    .IU(P_IU), .RSET(P_RSET), .RSENSE(P_RSENSE), .A0(P_A0), .VOS(P_VOS), .UGF(P_UGF), \
    .ISLEW(P_ISLEW), .ESW(P_ESW), .IBST(P_IBST), .IREL(P_IREL), .VREL(P_VREL), .IQ(P_IQ), \
    .GMP(P_GMP), .IQ0(P_IQ0), .GMP0(P_GMP0), .CPG(P_CPG), .VHEAD(P_VHEAD), .NREP(P_NREP), \
    .NDET(P_NDET), .VDD_ON(P_VDD_ON), .VDD_OFF(P_VDD_OFF), .VDD18_OK(P_VDD18_OK), \
    .LOWCODES(P_LOWCODES), .UGF0(P_UGF0), .ISLEW0(P_ISLEW0), .ESW0(P_ESW0), .IBST0(P_IBST0), \
    .IREL0(P_IREL0), .VREL0(P_VREL0), .TSTART(P_TSTART), .TRD(P_TRD), .TSTART0(P_TSTART0), \
    .TRD0(P_TRD0)
