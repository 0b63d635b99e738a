import klayout.db as db

from pilar.layout import layers


def conductors(layout, cell, stack):
    """Nets of cell traced through stack, a list of layers each joined to the next, and not
    through diffusion, which would join every source to its drain. Returns probe(metal, x, y),
    with the metal named as in pilar.layout.layers and the point in database units; it gives the
    net's cluster id, or None where the metal is absent."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {layer: netlist.make_layer(layout.layer(*layer), "_".join(map(str, layer))) for layer in stack}
    ordered = [regions[layer] for layer in stack]
    for lower, upper in zip(ordered, ordered[1:]):
        netlist.connect(lower)
        netlist.connect(lower, upper)
    netlist.connect(ordered[-1])
    netlist.extract_netlist()

    def probe(metal, x, y):
        net = netlist.probe_net(regions[getattr(layers, metal)], db.DPoint(x * layout.dbu, y * layout.dbu))
        return None if net is None else net.cluster_id
    return probe
