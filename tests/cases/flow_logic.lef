VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO siecar_search_macro
  CLASS BLOCK ;
  SIZE 100.000 BY 100.000 ;
  PIN CLK_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END CLK_REF
  PIN RST_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END RST_N
  PIN START
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END START
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END EN
  PIN TARGET[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END TARGET[0]
  PIN CAR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END CAR
  PIN D7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D7
  PIN D6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D6
  PIN D5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D5
  PIN D4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D4
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D3
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D2
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D1
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END D0
  PIN DONE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END DONE
  PIN MISS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END MISS
  OBS
    LAYER met1 ;
      RECT 0 0 100 100 ;
  END
END siecar_search_macro
END LIBRARY
