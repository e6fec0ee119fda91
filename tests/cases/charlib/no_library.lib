/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values, holding a cell group and no library */
cell (INVX1_ASAP7_75T_R) {
  cell_footprint : inv;
  area : 0;
  pin (Y) {
    direction : output;
    function : "(!A)";
  }
}
