# routed netlist against the synthesized one, register by register, in yosys -c
set results $::env(RESULTS_DIR)
set liberty $::env(LIBERTY_FILE)

foreach {name netlist} [list gold $results/1_2_yosys.v gate $results/6_final.v] {
  yosys read_liberty -ignore_miss_func $liberty
  yosys read_verilog -sv $netlist
  yosys prep -top pll_ctrl -flatten

  # only ports and register outputs keep their names, so the resizer's renamed nets are not compared
  yosys select -set registers {t:$_DFF*} {%x:+[Q]} {t:$_DFF*} %d
  yosys rename -hide w:* i:* o:* %u @registers %u %d
  yosys async2sync
  yosys rename pll_ctrl $name
  yosys design -stash $name
}

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq 1
yosys equiv_induct
yosys tee -o $results/pll_ctrl_equivalence.rpt equiv_status
