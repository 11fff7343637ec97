VERSION 5.7 ;
MACRO apvet_cmlbias
  CLASS BLOCK ;
  FOREIGN apvet_cmlbias ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 7.560 ;
  SYMMETRY Y ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.270 1.490 8.530 2.890 ;
    END
  END IREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VSS
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.790 16.320 1.990 ;
    END
  END VBN
END apvet_cmlbias
END LIBRARY
