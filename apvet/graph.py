from dataclasses import dataclass

import networkx as nx

from apvet.netlist import SUPPLIES

CLOCK_PORTS = ("CLK", "CLK_N", "CLKB", "S", "SB")
BIAS_NETS = ("VBN", "IREF")


class GraphError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    groups: tuple
    nodes: tuple

    def __str__(self):
        return "{" + ", ".join(self.nodes) + "}"


def groups(devices, supplies=SUPPLIES):
    """Devices joined through source and drain, cut at the supplies.

    devices holds (name, kind, source, gate, drain); each group is (devices, channel nets).
    """
    nets = {net for device in devices for net in (device[2], device[4])}
    if devices and not nets & set(supplies):
        raise GraphError(f"no {' or '.join(supplies)} net on any source or drain")

    joined = nx.Graph()
    for name, _, source, _, drain in devices:
        joined.add_node(("device", name))
        for net in (source, drain):
            if net not in supplies:
                joined.add_edge(("device", name), ("net", net))
    found = []
    for members in nx.connected_components(joined):
        names = sorted(name for kind, name in members if kind == "device")
        channel = sorted(name for kind, name in members if kind == "net")
        found.append((tuple(names), tuple(channel)))
    return sorted(found)


def group_graph(devices, supplies=SUPPLIES):
    """Each group points to every group whose gates one of its channel nets drives."""
    graph = nx.DiGraph()
    owner = {}
    for index, (names, channel) in enumerate(groups(devices, supplies)):
        graph.add_node(index, devices=names, channel=channel)
        for name in names:
            owner[name] = index
    driver = {net: index for index, data in graph.nodes(data=True) for net in data["channel"]}
    for name, _, _, gate, _ in devices:
        if gate in driver:
            graph.add_edge(driver[gate], owner[name], nets=graph.get_edge_data(
                driver[gate], owner[name], {"nets": set()})["nets"] | {gate})
    return graph


def storage_loops(devices, supplies=SUPPLIES):
    """Strongly connected groups, with the nets by which they drive one another.

    A loop through one net alone is a diode (a bias device), never storage, so a loop
    needs two nets or more.
    """
    graph = group_graph(devices, supplies)
    loops = []
    for component in nx.strongly_connected_components(graph):
        inside = graph.subgraph(component)
        nodes = sorted({net for _, _, nets in inside.edges(data="nets") for net in nets})
        if len(nodes) < 2:
            continue
        loops.append(Loop(tuple(sorted(component)), tuple(nodes)))
    return sorted(loops, key=lambda loop: loop.nodes)


def clock_nets(devices, ports=CLOCK_PORTS, supplies=SUPPLIES):
    """The clock ports and every net they reach through gates, stopping at a storage loop."""
    graph = group_graph(devices, supplies)
    stored = {group for loop in storage_loops(devices, supplies) for group in loop.groups}
    owner = {name: index for index, data in graph.nodes(data=True) for name in data["devices"]}
    gated = {}
    for name, _, _, gate, _ in devices:
        gated.setdefault(gate, set()).add(owner[name])
    present = {net for device in devices for net in device[2:]}
    reached = [port for port in ports if port in present]
    waiting = list(reached)
    while waiting:
        net = waiting.pop()
        for group in sorted(gated.get(net, ())):
            if group in stored:
                continue
            for channel in graph.nodes[group]["channel"]:
                if channel not in reached:
                    reached.append(channel)
                    waiting.append(channel)
    return tuple(sorted(reached))


def keepers(devices, supplies=SUPPLIES):
    """The source-coupled cross-coupled pairs of each storage loop.

    A keeper device has its gate on one node of a loop and its drain on another, and a
    partner of its own kind the other way round whose source is the same net, off the
    supplies. Cross-coupled inverters, whose sources are the rails, are not keepers.
    """
    found = set()
    for loop in storage_loops(devices, supplies):
        nodes = set(loop.nodes)
        links = {}
        for name, kind, source, gate, drain in devices:
            for near, far in ((drain, source), (source, drain)):
                if gate in nodes and near in nodes - {gate} and far not in supplies:
                    links.setdefault((gate, near, kind, far), []).append(name)
        for (gate, near, kind, far), names in links.items():
            if (near, gate, kind, far) in links:
                found.update(names)
    return tuple(sorted(found))


def tails(devices, bias_nets=BIAS_NETS, ground="VSS", supplies=SUPPLIES):
    """Current sources gated by a bias net, with the clocked devices on their drains.

    A current source with no clocked device on its drain is not a tail, and neither is the
    series device of a clocked inverter, whose gate is data.
    """
    clocks = set(clock_nets(devices, supplies=supplies))
    sources = {}
    for name, _, source, gate, drain in devices:
        if gate in bias_nets and ground in (source, drain) and source != drain:
            node = drain if source == ground else source
            sources.setdefault(node, []).append(name)
    found = set()
    for node, names in sources.items():
        clocked = [name for name, _, source, gate, drain in devices
                   if gate in clocks and node in (source, drain)]
        if clocked:
            found.update(names + clocked)
    return tuple(sorted(found))
