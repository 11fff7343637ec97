from dataclasses import dataclass

import networkx as nx

from apvet.netlist import SUPPLIES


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
