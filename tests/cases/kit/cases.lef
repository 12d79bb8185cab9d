VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO sky130_fd_sc_hd__case_ok
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__case_ok ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ; # width first
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.400 0.600 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.500 0.100 0.700 0.600 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.100 1.300 0.600 ;
    END
    PORT
      LAYER met1 ;
        RECT 1.000 0.100 1.300 0.600 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.500 0.700 0.900 1.200 ;
  END
END sky130_fd_sc_hd__case_ok
MACRO sky130_fd_sc_hd__case_nosize
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sky130_fd_sc_hd__case_nosize
MACRO sky130_fd_sc_hd__case_garbledsize
  CLASS CORE ;
  SIZE 1.840 BY ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sky130_fd_sc_hd__case_garbledsize
MACRO sky130_fd_sc_hd__case_zerosize
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sky130_fd_sc_hd__case_zerosize
MACRO sky130_fd_sc_hd__case_nodirection
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    USE SIGNAL ;
  END A
END sky130_fd_sc_hd__case_nodirection
MACRO sky130_fd_sc_hd__case_baduse
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE ANALOG ;
  END A
END sky130_fd_sc_hd__case_baduse
MACRO sky130_fd_sc_hd__case_twopins
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__case_twopins
MACRO sky130_fd_sc_hd__case_nopins
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__case_nopins
MACRO sky130_fd_sc_hd__case_badpinend
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END B
END sky130_fd_sc_hd__case_badpinend
MACRO sky130_fd_sc_hd__case_noend
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END LIBRARY
