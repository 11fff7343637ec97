def coordinates(line):
    return [float(word.removesuffix("um")) for word in line.split()[1:]]


def full_gates(lines):
    # poly columns that run from the N endcap to the P endcap, left to right
    boxes = [coordinates(line) for line, paint in zip(lines, lines[1:])
             if line.startswith("box") and paint == "paint poly"]
    bottom = min(box[1] for box in boxes)
    top = max(box[3] for box in boxes)
    return sorted(box for box in boxes if box[1] == bottom and box[3] == top)
