library (cases) {
  cell (sg13g2_nand2_1) {
    pin (Y) { function : "!(A&B)"; }
  }
  cell (sg13g2_dfrbpq_1) {
    ff ("IQ","IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
  }
  cell ("sg13g2_dfrbpq_2") {
    ff ("IQ","IQN") { next_state : "D"; clocked_on : "CLK"; }
  }
  cell (sg13g2_dlhq_1) {
    latch ("IQ","IQN") { data_in : "D"; enable : "GATE"; }
  }
}
