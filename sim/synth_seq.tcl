# ============================================================================
# synth_seq.tcl  lectia_seq onto the kit's typical standard cells
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SEQ_OUT)

# the cells that the flow leaves out for their leakage in sleep (flow/config.mk)
set leaky   {sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_xor2_1}

# ---------------------------------------------------------------- read

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top lectia_seq rtl/lectia_seq.sv
hierarchy -check -top lectia_seq

# ---------------------------------------------------------------- map

synth -top lectia_seq -flatten

# dfflibmap puts an inverter on pd at every flop, and opt merges them
dfflibmap -liberty $liberty
opt
abc -liberty $liberty {*}[concat {*}[lmap cell $leaky {list -dont_use $cell}]]
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# ---------------------------------------------------------------- check

check -assert
select -assert-count 1 c:clock_gate t:sg13g2_or2_1 %i
select -assert-count 1 w:clk %co c:* %i
select -assert-none t:sg13g2_buf_*
foreach cell $leaky {
    select -assert-none t:$cell
}

# ---------------------------------------------------------------- write

tee -q -o $out/lectia_seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/lectia_seq_gates.v
