`timescale 1ns / 1ps
`define NS 1.0
`include "inv_1_bench.vh"
