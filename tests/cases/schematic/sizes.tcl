# sizes of a two-section block as hoads size writes them, for the schematic tests
set sizes {
    sections 2 nx 10 devices 2 nx_ref 1
    half {8.0 2.1 75.31 2} full {12.0 2.1 144.59 2} lg1 {8.0 2.1 161.89 2}
    block_in 1.0268e-11 block_out 1.0268e-11 pad_base 2.829e-13 pad_collector 3.931e-13
    rd 50.0 rg1 70 rg2 25 resistor_width 10 decouple 3.4227e-11 supply_damping 5.405 termination_decouple 2.0536e-11
    input_damping 50.0 damping_width 2 input_damping_cap 150e-15 pad_damping 49.39
    bias {ptat 2531.3 core_q1 4 core_q2 16 core_q2_nx 10 pmos_w 4u pmos_l 2u core_units 1 drive_units 2
        reference_units 21 core_drop 8000.0 reference_drop 1061.2 nmos_w 4u nmos_l 4u nmos_units 4 sink_units 2
        release_nx 10 nmos_drop 13000.0 sense 9811.0 pair 2 compensation 20e-12
        start 50000.0 start_emitter 50000.0 stack_feed 2000.0 divider 2000.0}
}
