`timescale 1ps / 1ps
`define NS 1000.0
`include "inv_1_bench.vh"
