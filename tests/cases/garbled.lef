# ------------------------------------------------------------------------
# garbled.lef  A macro without its SIZE line
# ------------------------------------------------------------------------
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__nokit_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END sky130_fd_sc_hd__nokit_cell
END LIBRARY
