VERSION 5.7 ;
# hand-written for tests/unit/block.test: the SITE is named by the macros, sized by the one-site fill cell
MACRO TH22
  CLASS CORE ;
  SIZE 4.320 BY 5.040 ;
  SITE TestSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 4.320 5.190 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 4.320 0.150 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.785 ;
    END
  END A
END TH22
MACRO FILL_1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 5.040 ;
  SITE TestSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 0.480 5.190 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.480 0.150 ;
    END
  END VSS
END FILL_1
END LIBRARY
