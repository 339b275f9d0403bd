# Deliberate test case with a blocked pin. This is kuslice__nand3_1 from
# views/kuslice.lef, renamed, with one met1 obstruction over the whole li1 of
# pin B. It covers B's only clear track crossing (1.15, 0.85) and every other
# place for an mcon in B, so pin access must find no access point for B.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kuslice_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 2.380 ;
END kuslice_site

MACRO case_nand3_1_blocked
  CLASS CORE ;
  FOREIGN case_nand3_1_blocked ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE kuslice_site ;
  PIN A
    ANTENNAGATEAREA 0.1815 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.325 0.935 ;
        RECT 0.155 0.935 0.325 1.095 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 0.1815 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.095 ;
        RECT 1.005 0.765 1.235 0.935 ;
    END
  END B
  PIN C
    ANTENNAGATEAREA 0.1815 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.515 0.765 1.695 0.935 ;
        RECT 1.515 0.935 1.685 1.095 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 0.070 1.005 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.175 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA 0.5279 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.255 0.665 0.585 ;
        RECT 0.495 0.585 0.665 1.335 ;
        RECT 0.495 1.335 1.465 1.505 ;
        RECT 0.605 1.505 0.795 1.615 ;
        RECT 0.625 1.615 0.795 1.665 ;
        RECT 1.465 1.335 1.635 1.665 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.205 1.835 0.375 2.295 ;
      RECT 1.045 1.835 1.215 2.295 ;
      RECT 1.465 0.085 1.635 0.585 ;
    LAYER met1 ;
      RECT 0.835 0.765 1.235 1.095 ;
  END
END case_nand3_1_blocked

END LIBRARY
