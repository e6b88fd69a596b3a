#!/bin/sh
# run from the project root
set -e
mkdir -p build/rtl
iverilog -g2012 -Wall -s iadc_ctrl_tb -o build/rtl/iadc_ctrl_tb.vvp rtl/*.sv tests/iadc_ctrl_tb.sv
vvp -n build/rtl/iadc_ctrl_tb.vvp
