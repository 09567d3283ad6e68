VERSION 5.8 ;
MACRO sg13g2_Filler400
  SIZE 2.000 BY 180.000 ;
END sg13g2_Filler400
MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN sg13g2_Filler200 0.000 0.000 ;
    SIZE 1.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 1.000 91.500 ;
        RECT 0.000 93.500 1.000 119.000 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
        RECT 0.000 140.000 1.000 155.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 1.000 180.000 ;
  END
END sg13g2_Filler200
END LIBRARY
