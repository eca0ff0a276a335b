// Test parameters for the model testbench, chosen near the macro's figures and not from a bench run.
// The phases step by the group delays across the 528 MHz spacing, as a smooth S21 would.
localparam real GAIN_DB_1 = 13.9;
localparam real GAIN_DB_2 = 13.4;
localparam real GAIN_DB_3 = 12.6;
localparam real PHASE_DEG_1 = -100.0;
localparam real PHASE_DEG_2 = -145.1;
localparam real PHASE_DEG_3 = -174.1;
localparam real DELAY_PS_1 = 285.0;
localparam real DELAY_PS_2 = 190.0;
localparam real DELAY_PS_3 = 115.0;
localparam real NF_DB_1 = 2.4;
localparam real NF_DB_2 = 1.9;
localparam real NF_DB_3 = 1.6;
localparam real IIP3_DBM = 0.0;
localparam real ENABLE_DELAY_NS = 20.0;
localparam real ENABLE_TAU_NS = 80.0;
