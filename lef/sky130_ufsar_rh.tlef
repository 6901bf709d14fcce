# sky130_ufsar_rh: the template's SITE (docs/template.md). Appended to the kit's
# technology LEF at run time; the template does not abut sky130_fd_sc_hd's unithd.
SITE sky130_ufsar_rh_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END sky130_ufsar_rh_site
