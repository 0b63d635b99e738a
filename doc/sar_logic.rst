SAR logic
=========

``digital/sar_logic.v`` is the converter's sequencer: the START synchroniser, the frame counter, the one-hot pointer, the bit registers, the result register and EOC, and the controls of the array's switches and of the comparator. Every register is clocked by CLK, so the block has one clock domain and no generated clock.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 25 MHz master clock
   * - START
     - input
     - a rising edge requests a conversion; unrelated to CLK, it passes two synchroniser registers and a third that finds its rising edge
   * - DECISION
     - input
     - the comparator's OUTP: high keeps the bit on trial (VIN above the trial level); captured at the CLK edge that ends PHI_B
   * - D[7:0]
     - output
     - result, held from EOC to the next EOC
   * - EOC
     - output
     - rises when D takes a result, falls when the next START is recognised
   * - COMP_CLK
     - output
     - comparator clock, high in PHI_B of each bit
   * - TOP_B
     - output
     - PHI_B pin of both top-plate switches (array and replica): low closes them
   * - SAMPLE, SAMPLE_B
     - output
     - VIN transmission gates of all nine bottom-plate switch cells, NMOS and PMOS side
   * - REF_B[7:0]
     - output
     - REF_B pin of the bottom-plate cell of bits 7 to 0: low connects the plate to VREF
   * - ZERO[7:0]
     - output
     - ZERO pin of the bottom-plate cell of bits 7 to 0: high connects the plate to VSS
   * - ZERO_T
     - output
     - ZERO pin of the terminating unit's cell; its REF_B pin is tied to VDD at the top, since that plate never goes to VREF
