# Each case runs on every kit, with a kit's own fields under its name. A case without
# names expects a message that names only the file.
- name: garbled
  says: not readable YAML
  sg13g2: {text: "kit: sg13g2\npath: [$PDK_ROOT/ihp-sg13g2\n"}
  sky130: {text: "kit: sky130\npath: [$PDK_ROOT/sky130A\n"}

- name: empty
  text: ""
  names: top level
  says: must be a mapping

- name: list_at_top
  names: top level
  says: must be a mapping
  sg13g2: {text: "- kit: sg13g2\n"}
  sky130: {text: "- kit: sky130\n"}

- name: absent
  absent: true
  says: no such kit file

# safe_load alone would keep the second fingers value silently
- name: duplicate_key
  replace:
    old: "    device: nmos\n"
    new: "    device: nmos\n    fingers: 8\n"
  names: primitives.diffpair.fingers
  says: duplicate key

# Two unknown top-level keys, one read as a number and one as text, which do not sort together
- name: unknown_keys_of_two_types
  replace:
    old: "primitives:\n"
    new: "1: one\nspare: two\nprimitives:\n"
  names: "1"
  says: unknown key
