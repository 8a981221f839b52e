# Gate-oxide checks for the zcd bench

import sys

KIT_INPUTS = {'inv_1': 1, 'inv_4': 1, 'nand2_1': 2, 'nor2_1': 2}
ZCD_PORTS = dict(AVDD='avdd', AVSS='0', SW='sw', PGND='0', EN='zen', SOFT='soft', IBIAS='ibias',
                 ZC='zc', VL='vl', LS='ls', CMP_EN='cmp_en', GN='gn')
DAMPER_PORTS = dict(AVDD='avdd', AVSS='0', SW='sw', FB='fb', IDLE='idle')


def read_pairs(path, instance, ports, pairs):
    text = open(path).read().replace('\n+', ' ')

    def net(name):
        name = name.upper()
        return ports.get(name, '%s.%s' % (instance, name.lower()))

    def add(gate, other, device):
        if gate != other:
            pairs.setdefault(tuple(sorted((gate, other))), set()).add(device.lower())

    for line in text.split('\n'):
        words = line.split()
        if not words:
            continue
        # MOSFET: drain gate source body
        if words[0].upper().startswith('XM'):
            drain, gate, source = net(words[1]), net(words[2]), net(words[3])
            add(gate, drain, words[0])
            add(gate, source, words[0])
        # kit cell: inputs against the output and both rails
        elif 'sky130_fd_sc_hd__' in words[-1]:
            inputs = KIT_INPUTS[words[-1].replace('sky130_fd_sc_hd__', '')]
            for pin in words[1:1 + inputs]:
                for other in (words[-2], 'AVDD', 'AVSS'):
                    add(net(pin), net(other), words[0])


def voltage(a, b):
    if a == '0':
        return 'abs(v(%s))' % b
    if b == '0':
        return 'abs(v(%s))' % a
    return 'abs(v(%s)-v(%s))' % (a, b)


pairs = {}
read_pairs(sys.argv[1], 'xdut', ZCD_PORTS, pairs)
read_pairs(sys.argv[2], 'xdamp', DAMPER_PORTS, pairs)
items = sorted(pairs.items())

out = ['* zcd and damper gate-oxide checks', '',
       '* Written by benches/measure/stress_pairs.py from the zcd and damper netlists;',
       '* rerun it after a change to either cell. Kit cells are checked from their',
       '* inputs to their output and rails.',
       '.control',
       'compose stress start=0 stop=%d step=1' % (len(items) - 1)]
for index, ((a, b), devices) in enumerate(items):
    out.append('let stress[%d] = vecmax(%s)' % (index, voltage(a, b)))

# name each pair with its devices
names = ['%s/%s:%s' % (a, b, ','.join(sorted(devices))) for (a, b), devices in items]
out.append('')
out.append('set pairs = ( %s )' % ' '.join(names[:4]))
for start in range(4, len(names), 4):
    out.append('set pairs = ( $pairs %s )' % ' '.join(names[start:start + 4]))

out += ['',
        '* report the worst pair, then the figure to the millivolt',
        'let device_v_max = vecmax(stress)',
        'let index = 0',
        'while index lt length(stress)',
        '  if stress[index] gt device_v_max - 1e-6',
        '    let position = index + 1',
        '    set position = $&position',
        '    echo "worst pair: $pairs[$position] at $&device_v_max V"',
        '  end',
        '  let index = index + 1',
        'end',
        'let device_v_max = floor(device_v_max * 1000 + 0.5) / 1000',
        'echo "device_v_max = $&device_v_max"',
        '.endc']
print('\n'.join(out))
