First OTA layout
================

The drawn block is the core of the first OTA (``ota1``): the input pair, the current mirror with its cross-coupled load and trim array, the thermometer decoder, the cascoded outputs, the class-AB pull-up, the switched-capacitor CMFB and the two 10 pF loads. ``tools/ota1_layout.py`` draws it with gdstk from the sizes in ``cells/ota1.spice``, so a change of size in the schematic moves the layout with it. The script refuses to write a GDS unless every device of the schematic is drawn, with every finger exactly once. Devices are drawn as rectangles on the PDK layers. No PCell is used.

.. image:: ota1_layout.png
   :alt: ota1 layout, trunks on the left, transistor rows at the top, capacitors below

The picture is rendered by ``make layout-image`` from the GDS that ``make layout`` writes.

Floorplan
---------

The rows are placed from top to bottom in this order:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - Input pair
     - ``xm1p`` and ``xm1n`` in their own n-well (the pair's body is ``tail``), inside an n+ ring on ``tail`` and a p+ substrate ring on ``vss``
   * - Mirror
     - diodes ``xm3p``/``xm3n``, cross-coupled pair ``xmcp``/``xmcn`` and the fourteen trim units
   * - Sink
     - output sinks ``xm5p``/``xm5n``, class-AB taps ``xm8p``/``xm8n``, CMFB reference taps ``xmrefp``/``xmrefn``
   * - PMOS
     - output sources and cascodes, class-AB mirrors, bias legs, tail source, CMFB reference diode
   * - Cascode
     - output cascodes ``xm4p``/``xm4n``, reference cascode ``xmrefc``, NMOS bias diodes
   * - Switch
     - the fourteen trim source switches
   * - Logic
     - a PMOS and an NMOS row with the decoder, the phase inverters and the CMFB transmission gates
   * - CMFB capacitors
     - refresh, sense and reference MIM capacitors
   * - Loads
     - the four 57.7 um MIM load capacitors in two by two

Every row has its well or substrate tie along its top, a Metal2 channel for the gates above the devices and one for the sources and drains below. A Metal1 stub runs straight from each terminal to its net's track. Nets that leave a channel run on vertical Metal3 trunks in a column at the left edge, where trunks that do not overlap in height share a place. The mirror nodes are the exception, as described under Wiring. The capacitors connect through Metal4 stubs to channels of their own. The ports are labelled on their trunks.

Ports
-----

Every port is a text label on Metal3 (30/25) at the top end of its trunk, with the name that the ``ota1`` subcircuit gives it.

.. list-table::
   :header-rows: 1

   * - Port
     - Reaches
   * - ``vdd``, ``vss``
     - well and substrate ties of every row, sources, load and reference capacitor plates
   * - ``inp``, ``inn``
     - gates of the input pair
   * - ``outp``, ``outn``
     - output cascodes, load and sense capacitors, CMFB refresh switches
   * - ``ibias``
     - the 5 uA bias diode ``xmbias`` and the PMOS bias mirrors
   * - ``trim0``, ``trim1``, ``trim2``
     - decoder inputs
   * - ``phi1``, ``phi2``
     - CMFB switches and their local inverters
   * - ``refp``, ``vcm``
     - refresh switches of the CMFB

Matching
--------

The input pair is drawn as eight two-finger units (source, drain, source) in two rows, ``A B B A`` above ``B A A B``, with a dummy unit at each end of both rows. Its centroids coincide in both directions.

The diode, cross-coupled and trim devices all use the 0.6u/0.3u unit finger, so the mirror ratio and the trim step are finger counts. The 42 fingers of both sides lie in one row, with the p and n fingers of each kind alternating and each kind spread evenly along the row. A dummy finger on ``vss`` ends the row on both sides. Neighbouring fingers share a diffusion strip wherever their facing terminals are on one net, and neighbouring gates on one net share one poly bar and one contact. The script chooses the order within each p and n slot and the direction of each finger so that the row breaks as seldom as possible. Every trim unit keeps its source strip to itself, so the mirror row breaks only at the seven trim sources and beside the dummies. The sink row is built the same way from its 26 unit fingers and breaks only beside its class-AB and reference taps.

The loads are placed in common centroid (``xclp0`` and ``xclp1`` on one diagonal, ``xcln0`` and ``xcln1`` on the other). The CMFB capacitors are mirrored about the middle of their row (``xcrpa xcrpb xcsp xcref xcsn xcrnb xcrna``).

Wiring
------

The mirror nodes set the second pole of the OTA. Their tracks therefore take the places next to the devices in every channel, with ``vss`` (``tail`` in the pair's channel) between them, and the gate channels take them in the opposite order from the source-drain channels, so that ``mirp`` and ``mirn`` see about the same wiring. The mirror and sink rows lie directly below the input pair, their channels sit close against the devices and the tie, and the two mirror trunks run down through the rows, 1 um apart, inside the span of every mirror track. No mirror track therefore reaches out to the trunk column. ``python3 tools/mirror_capacitance.py build/layout/ota1_extracted.spice`` prints the extracted wiring and the zero-bias junction capacitance of both mirror nodes.

The CMFB reference leg exists to keep the refresh kicks on ``cmref`` off the bias pin. In the PMOS row ``ibias`` therefore takes the tracks next to the devices with ``vdd`` beside it, on a shield track in the gate channel. The control node ``cmfb`` lies between ``cmref`` and ``vdd`` in the capacitor channel and next to the supply in the logic rows, away from the refresh nets. The trunks are 1.2 um apart because ``cmfb`` and ``outp`` share a long stretch of the column.

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - writes ``build/layout/ota1.gds``
   * - ``signoff extract signoff/ota1.toml ota1``
     - LVS match and the capacitance-only extraction in ``build/extracted/ota1.spice``, in seconds
   * - ``signoff run signoff/ota1.toml``
     - KLayout DRC, LVS, extraction, the ``ota1_loop`` bench on the extracted core at every corner, and the planted fault
   * - ``make layout-image``
     - renders ``doc/ota1_layout.png`` (needs ``$PYTHON_EXE`` with the klayout module)

In ``signoff/ota1.toml`` only ``ota1`` is a cell, so the loop bench simulates the extracted core. The other cells of the bench reach it from their schematics through ``[spice] include``. Once the layout exists, ``signoff/huitrim.toml`` also simulates the extracted ``ota1`` in every bench.

The planted fault ``wide_trim_unit`` draws the fourth trim unit of the n side with a 0.7u finger. DRC cannot see it, and LVS must fail.

Results
-------

The figures below come from ``signoff run signoff/ota1.toml`` on commit 39e078f and, for the loop bench, from the whole ``.ci/run`` of commit ad4ea89, whose layout is the same (extracted layout, capacitance only). The capacitance of a net is the sum of its extracted wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 157.8 um x 362.5 um, 57,180 um2 (bounding box)
   * - KLayout DRC, kit deck and its extra rules
     - no violation
   * - LVS (Magic and netgen)
     - 141 devices and 14 ports match
   * - Extracted wiring capacitance
     - 1422 fF in all, ``mirp`` 55.5 fF, ``mirn`` 58.6 fF, ``cmfb`` 76.5 fF, ``ibias`` 27.2 fF (20.6 fF of it to ``vdd``)
   * - ``ota1_loop`` at tt
     - 51.61 deg (P1 hold), UGF 36.7 MHz (P2 integrate)
   * - ``ota1_loop`` at ff_hot
     - 50.95 deg (P1 hold), UGF 38.3 MHz (P2 integrate)
   * - ``ota1_loop`` at ss_cold
     - 54.47 deg, UGF 33.7 MHz (whole run of commit ad4ea89)
   * - Planted fault ``wide_trim_unit``
     - caught by LVS (``xmt4n`` W=0.6 in the schematic, W=0.7 in the layout)

The phase margin limit is 50 deg, so the drawn core holds it with about 1 deg to spare at tt and ff_hot. The shared-diffusion mirror and sink rows drawn later cut the mirror wiring to 35.2 fF a node, and their figures are in the design notes. In commit 39e078f the loop bench searched a fixed hold level for the CMFB control node, and at ss_cold the operating point of the extracted core fell back to a transient operating point, which is no DC solution. The bench now holds that node with a DC servo on the output common mode and refuses any fallback, and the extracted core then reads 54.47 deg at ss_cold. Its ``signoff run`` ends ``SIGNOFF PASS``.

In the modulator's configuration
--------------------------------

``signoff/huitrim.toml`` gives ``ota1`` its layout with ``parasitics = "c"``, so every bench there simulates the extracted core. The two benches below were run with ``signoff sim signoff/huitrim.toml BENCH --corner tt`` on commit 39e078f, once on the extracted core and once with ``--schematic`` (the schematic without its former wire load estimates). The CPU is ngspice's, from the loop bench's own report and from ``/usr/bin/time`` around the keff deck.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Extracted
     - Schematic
   * - ``ota1_loop`` phase margin (P1 hold)
     - 51.61 deg
     - 64.26 deg
   * - ``ota1_loop`` unity-gain frequency (P2 integrate)
     - 36.69 MHz
     - 40.77 MHz
   * - ``ota1_loop`` CPU
     - 157 s
     - 77 s
   * - ``keff`` k_eff of ota1 at code 4 and code 6
     - 0.850163, 1.02973
     - 0.850154, 1.02969
   * - ``keff`` CPU
     - 369 s
     - 226 s

The extracted wiring costs 12.7 deg of phase margin and 4 MHz of UGF at tt, and k_eff does not move. Both benches took longer on the extracted core, mainly because Magic writes each finger as a transistor of its own. ``make extracted`` now joins the fingers with ``tools/reduce_extracted.py`` for the benches of ``signoff/huitrim.toml``, which brings ``ota1_loop`` to 70 to 92 s of ngspice CPU in the whole run of commit ad4ea89.

Changes to the schematic
------------------------

The estimated wire loads of ``cells/ota1.spice`` were removed, because the extraction replaces them, and LVS refuses ideal elements. No device or size was changed, and no device was added for LVS. With the shared rows, the junction areas and perimeters of the unit-finger devices were set to those that Magic extracts. The dummies of the layout have all their terminals on one net, so LVS drops them and they carry no current in the extracted netlist.
