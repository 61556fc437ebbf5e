import sys, numpy as np
sys.path.insert(0, 'src')  # run from the project's root
from redtankvco import measure, post
folder = sys.argv[1]
tab = measure.read_table(folder + '/band7.txt')
t = tab['time']; vd = tab['vd']
to7, to0 = 1.2e-6, 2.3e-6
def amp(a, b): return measure.amplitude(t, vd, a, stop=b)
def idd(a, b):
    w = (t >= a) & (t <= b); i = -tab['i(vsupply)']
    return np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]) * 1e3
print(f"amp_v = {amp(to7 - 60e-9, to7):.4g}  * band 0, settled from en")
print(f"amp_v = {amp(to0 - 60e-9, to0):.4g}  * band 7, 1.1 us after the step from band 0")
w = (t > to0) & (t < to0 + 200e-9)
peak = np.max(np.abs(vd[w]))
print(f"amp_peak_v = {peak:.4g}  * largest |vd| within 200 ns of the step from band 7 to band 0")
print(f"amp_v = {amp(t[-1] - 60e-9, t[-1]):.4g}  * band 0, 0.4 us after the step from band 7")
print(f"idd_ma = {idd(to0 - 60e-9, to0):.4g}  * band 7, before the step")
print(f"idd_ma = {idd(t[-1] - 60e-9, t[-1]):.4g}  * band 0, at the end")
gd = max(np.max(np.abs(tab['gd'])), np.max(np.abs(tab['gd2'])))
print(f"vgate_pair_v = {gd:.4g}  * pair gate over drain, whole record")
bit = ((t > to7) & (t < to0)).astype(float)
for b in range(3):
    sw, a, bb = (tab[f'v(xdut.xcore.xbank_{n}{b})'] for n in ('sw', 'a', 'b'))
    try:
        r = post.switch_release(t, bit, sw, a, bb)
        print(f"release_ns = {r * 1e9:.4g}  * bank switch {b}, after the step from band 0 to band 7")
    except measure.MeasureError as error:
        print(f"release_ns: none  * bank switch {b}: {error}")
