(inseries_tx

    (Description "inseries 2.5 Gb/s SST transmitter: two-tap FFE, main and post cursor. The bit time must be a whole number of sample intervals.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this parameter file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse response with the FFE applied"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the FFE to a waveform"))
    )

    (Model_Specific
        (h (Usage In) (Type Integer) (Range 8 0 15) (Default 8)
            (Description "FFE setting, post half-slices out of 48: main = 1 - h/48, post = -h/48"))
    )
)
