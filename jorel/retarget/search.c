/* =============================================================================
 * search.c                   Inner loops of the cell router
 * =============================================================================
 *
 * The A* of Router.search and the depth-first walk of row_contact_sets in
 * route.py, compiled because Python spent most of a shifter's retarget in
 * them. Both pop, relax and count in the order of the Python loops that they
 * replaced, so they find the same routes and sets.
 */

#include <stdint.h>
#include <stdlib.h>

#define FREE (-1)
#define LI   0
#define M1   1

/* -----------------------------------------------------------------------------
 * Heap of (f, g, state), ordered as Python orders the tuples
 * -------------------------------------------------------------------------- */

/* cost holds f in its high 32 bits and g in its low ones, and state packs
 * (layer, i, j, heading) into bit fields in that order, so that comparing
 * the two words compares the tuples. */

#define J_BITS       20
#define I_BITS       20
#define HEADING_BITS 2

typedef struct {
    uint64_t cost;
    uint64_t state;
} Entry;

typedef struct {
    Entry  *items;
    size_t  size;
    size_t  capacity;
} Heap;

static inline int before(const Entry *a, const Entry *b)
{
    return a->cost < b->cost || (a->cost == b->cost && a->state < b->state);
}

static int push(Heap *heap, Entry entry)
{
    if (heap->size == heap->capacity) {
        size_t capacity = heap->capacity ? 2 * heap->capacity : 16;
        Entry *items = realloc(heap->items, capacity * sizeof(Entry));
        if (items == NULL) return 0;
        heap->items = items;
        heap->capacity = capacity;
    }
    size_t at = heap->size++;
    while (at > 0) {
        size_t up = (at - 1) / 4;
        if (!before(&entry, &heap->items[up])) break;
        heap->items[at] = heap->items[up];
        at = up;
    }
    heap->items[at] = entry;
    return 1;
}

static Entry pop(Heap *heap)
{
    Entry top = heap->items[0];
    Entry last = heap->items[--heap->size];
    size_t at = 0, size = heap->size;
    for (;;) {
        size_t child = 4 * at + 1;
        if (child >= size) break;
        size_t least = child, end = child + 4 < size ? child + 4 : size;
        for (size_t other = child + 1; other < end; other++)
            if (before(&heap->items[other], &heap->items[least])) least = other;
        if (!before(&heap->items[least], &last)) break;
        heap->items[at] = heap->items[least];
        at = least;
    }
    if (size > 0) heap->items[at] = last;
    return top;
}

/* A* with a consistent estimate pops f in rising order, so the entries wait
 * in one heap per f, kept in an array from the least f not yet emptied;
 * each heap is small and orders its entries by (g, state) as the whole
 * tuple would. */
typedef struct {
    Heap     *buckets;
    size_t    count;        /* buckets allocated */
    uint64_t  base;         /* f of buckets[0] */
    size_t    current;      /* no bucket below this holds an entry */
    size_t    size;         /* entries in all buckets */
} Queue;

static int enqueue(Queue *queue, Entry entry)
{
    uint64_t f = entry.cost >> 32;
    if (f < queue->base) return 0;
    size_t at = (size_t)(f - queue->base);
    if (at >= queue->count) {
        size_t count = queue->count ? queue->count : 256;
        while (count <= at) count *= 2;
        Heap *buckets = realloc(queue->buckets, count * sizeof(Heap));
        if (buckets == NULL) return 0;
        for (size_t k = queue->count; k < count; k++) buckets[k] = (Heap){NULL, 0, 0};
        queue->buckets = buckets;
        queue->count = count;
    }
    if (at < queue->current) queue->current = at;
    if (!push(&queue->buckets[at], entry)) return 0;
    queue->size++;
    return 1;
}

static Entry dequeue(Queue *queue)
{
    while (queue->buckets[queue->current].size == 0) queue->current++;
    queue->size--;
    return pop(&queue->buckets[queue->current]);
}

static void release(Queue *queue)
{
    for (size_t k = 0; k < queue->count; k++) free(queue->buckets[k].items);
    free(queue->buckets);
}

static inline uint64_t pack(int64_t layer, int64_t i, int64_t j, int64_t heading)
{
    return ((((uint64_t)layer << I_BITS | (uint64_t)i) << J_BITS | (uint64_t)j) << HEADING_BITS) | (uint64_t)heading;
}

/* -----------------------------------------------------------------------------
 * A* over li1 and met1
 * -------------------------------------------------------------------------- */

/* A node's slot in best, stamp and parent is ((layer * nx + i) * ny + j) *
 * 3 + heading, where heading 2 is none. */

typedef struct {
    int32_t stamp;
    int32_t best;
} Known;

static inline int open_at(const int16_t *grid, int64_t at, int16_t net)
{
    int16_t value = grid[at];
    return value == FREE || value == net;
}

static inline int64_t gap(int64_t low, int64_t value, int64_t high)
{
    return value < low ? low - value : (value > high ? value - high : 0);
}

/* Whether a target node is reachable from a source node by the moves of the
 * search, costs aside. Where none is, the search would empty its heap or
 * stop at its limit, and both mean no route; seen holds 2 * nx * ny bytes. */
static int reachable(int64_t nx, int64_t ny, const int16_t *const grids[2], const int16_t *pads,
                     const uint8_t *cuts, const uint8_t *cut_at, const uint8_t *crossing,
                     int metal1, int16_t net, int64_t count, const int64_t *sources,
                     const uint8_t *targets, uint8_t *seen, int64_t *queue)
{
    const int64_t plane = nx * ny;
    int64_t head = 0, tail = 0;
    for (int64_t at = 0; at < 2 * plane; at++) seen[at] = 0;

    /* the queue holds each node packed as its layer, i and j */
    for (int64_t k = 0; k < count; k++) {
        int64_t layer = sources[3 * k], i = sources[3 * k + 1], j = sources[3 * k + 2];
        int64_t node = layer * plane + i * ny + j;
        if (!seen[node]) { seen[node] = 1; queue[tail++] = (int64_t)pack(layer, i, j, 0); }
    }
    while (head < tail) {
        uint64_t packed = (uint64_t)queue[head++];
        int64_t j = (int64_t)((packed >> HEADING_BITS) & ((1u << J_BITS) - 1));
        int64_t i = (int64_t)((packed >> (HEADING_BITS + J_BITS)) & ((1u << I_BITS) - 1));
        int layer = (int)(packed >> (HEADING_BITS + J_BITS + I_BITS));
        int64_t flat = i * ny + j;
        if (layer == LI && targets[flat]) return 1;
        static const int moves[4][3] = {{1, 0, 0}, {-1, 0, 0}, {0, 1, 1}, {0, -1, 1}};
        for (int m = 0; m < 4; m++) {
            int64_t a = i + moves[m][0], b = j + moves[m][1];
            if (a < 0 || a >= nx || b < 0 || b >= ny) continue;
            if (layer == LI && moves[m][2] == 0 && (crossing[j] || crossing[b])) continue;
            if (!open_at(grids[layer], a * ny + b, net)) continue;
            int64_t next = layer * plane + a * ny + b;
            if (!seen[next]) { seen[next] = 1; queue[tail++] = (int64_t)pack(layer, a, b, 0); }
        }
        int other = layer == LI ? M1 : LI;
        if (metal1 && open_at(grids[other], flat, net) && open_at(grids[LI], flat, net) && !crossing[j]) {
            int16_t value = pads[flat];
            if ((value == FREE || value == net) && (!cuts[flat] || cut_at[flat])) {
                int64_t next = other * plane + flat;
                if (!seen[next]) { seen[next] = 1; queue[tail++] = (int64_t)pack(other, i, j, 0); }
            }
        }
    }
    return 0;
}

/* Returns the slot reached on a target, -1 where the heap empties, -2 past
 * max_expanded pops and -3 where memory runs out or the grid is too large.
 * known and parent hold 6 * nx * ny entries, and an entry counts where its
 * stamp equals generation; seen and queue hold 2 * nx * ny. */
int64_t jorel_search(int64_t nx, int64_t ny,
                     const int16_t *li, const int16_t *m1, const int16_t *pads,
                     const uint8_t *cuts, const uint8_t *cut_at, const uint8_t *crossing,
                     int metal1, int16_t net,
                     int64_t count, const int64_t *sources,
                     const uint8_t *targets, int64_t tx0, int64_t tx1, int64_t ty0, int64_t ty1,
                     int64_t step_cost_m1, int64_t turn_cost, int64_t via_cost, int64_t max_expanded,
                     Known *known, int32_t *parent, int32_t generation, uint8_t *seen, int64_t *queue)
{
    const int16_t *const grids[2] = {li, m1};
    Queue heap = {NULL, 0, 0, 0, 0};
    int64_t result = -1, expanded = 0;
    const int64_t plane = nx * ny;
    if (nx >= (1 << I_BITS) || ny >= (1 << J_BITS) || 6 * plane >= INT32_MAX) return -3;
    if (!reachable(nx, ny, grids, pads, cuts, cut_at, crossing, metal1, net, count, sources, targets, seen, queue))
        return -1;

    for (int64_t k = 0; k < count; k++) {
        uint64_t f = (uint64_t)(gap(tx0, sources[3 * k + 1], tx1) + gap(ty0, sources[3 * k + 2], ty1));
        if (k == 0 || f < heap.base) heap.base = f;
    }
    for (int64_t k = 0; k < count; k++) {
        int64_t layer = sources[3 * k], i = sources[3 * k + 1], j = sources[3 * k + 2];
        int64_t slot = ((layer * nx + i) * ny + j) * 3 + 2;
        known[slot].stamp = generation;
        known[slot].best = 0;
        parent[slot] = -1;
        Entry entry = {(uint64_t)(gap(tx0, i, tx1) + gap(ty0, j, ty1)) << 32, pack(layer, i, j, 2)};
        if (!enqueue(&heap, entry)) { result = -3; goto done; }
    }

    while (heap.size > 0) {
        expanded++;
        if (expanded > max_expanded) { result = -2; goto done; }
        Entry entry = dequeue(&heap);
        int64_t cost = (int64_t)(entry.cost & 0xffffffffu);
        int64_t heading = (int64_t)(entry.state & ((1u << HEADING_BITS) - 1));
        int64_t j = (int64_t)((entry.state >> HEADING_BITS) & ((1u << J_BITS) - 1));
        int64_t i = (int64_t)((entry.state >> (HEADING_BITS + J_BITS)) & ((1u << I_BITS) - 1));
        int layer = (int)(entry.state >> (HEADING_BITS + J_BITS + I_BITS));
        int64_t node = i * ny + j;
        int64_t slot = (layer * plane + node) * 3 + heading;
        if (known[slot].stamp == generation && known[slot].best < cost) continue;
        if (layer == LI && targets[node]) { result = slot; goto done; }

        int64_t follow_i[5], follow_j[5], follow_layer[5], follow_heading[5], steps[5], n = 0;
        static const int moves[4][3] = {{1, 0, 0}, {-1, 0, 0}, {0, 1, 1}, {0, -1, 1}};
        const int16_t *grid = grids[layer];
        for (int m = 0; m < 4; m++) {
            int64_t a = i + moves[m][0], b = j + moves[m][1];
            int direction = moves[m][2];
            if (a < 0 || a >= nx || b < 0 || b >= ny) continue;
            if (layer == LI && direction == 0 && (crossing[j] || crossing[b])) continue;
            if (!open_at(grid, a * ny + b, net)) continue;
            int64_t step = layer == M1 ? step_cost_m1 : 1;
            if (heading != 2 && heading != direction) step += turn_cost;
            follow_i[n] = a; follow_j[n] = b; follow_layer[n] = layer; follow_heading[n] = direction;
            steps[n++] = step;
        }
        int other = layer == LI ? M1 : LI;
        if (metal1 && open_at(grids[other], node, net) && open_at(li, node, net) && !crossing[j]) {
            int16_t value = pads[node];
            if ((value == FREE || value == net) && (!cuts[node] || cut_at[node])) {
                follow_i[n] = i; follow_j[n] = j; follow_layer[n] = other; follow_heading[n] = 2;
                steps[n++] = via_cost;
            }
        }
        for (int64_t k = 0; k < n; k++) {
            int64_t total = cost + steps[k];
            int64_t next = ((follow_layer[k] * nx + follow_i[k]) * ny + follow_j[k]) * 3 + follow_heading[k];
            if (known[next].stamp != generation || total < known[next].best) {
                if (total >= INT32_MAX) { result = -3; goto done; }
                known[next].stamp = generation;
                known[next].best = (int32_t)total;
                parent[next] = (int32_t)slot;
                int64_t f = total + gap(tx0, follow_i[k], tx1) + gap(ty0, follow_j[k], ty1);
                Entry pushed = {(uint64_t)f << 32 | (uint64_t)total,
                                pack(follow_layer[k], follow_i[k], follow_j[k], follow_heading[k])};
                if (!enqueue(&heap, pushed)) { result = -3; goto done; }
            }
        }
    }

done:
    release(&heap);
    return result;
}

/* -----------------------------------------------------------------------------
 * Gate contact sets of a row
 * -------------------------------------------------------------------------- */

/* A contact is its net, its poly boxes (polys of them), its licon, its li1
 * pad and, where held is set, the met1 of its pin access; boxes are x0, y0,
 * x1, y1. Two contacts clash as _clashes in route.py says. */

typedef struct {
    const int64_t *net;
    const int64_t *poly;
    int64_t        polys;
    const int64_t *licon, *pad, *access;
    const uint8_t *held;
    int64_t        poly_space, li_space, m1_space, licon_space;
} Contacts;

static inline int64_t box_gap(const int64_t *a, const int64_t *b)
{
    int64_t gap = a[0] - b[2];
    if (b[0] - a[2] > gap) gap = b[0] - a[2];
    if (a[1] - b[3] > gap) gap = a[1] - b[3];
    if (b[1] - a[3] > gap) gap = b[1] - a[3];
    return gap;
}

static int clash(const Contacts *c, int64_t a, int64_t b)
{
    if (c->net[a] != c->net[b]) {
        for (int64_t p = 0; p < c->polys; p++)
            for (int64_t q = 0; q < c->polys; q++)
                if (box_gap(c->poly + 4 * (a * c->polys + p), c->poly + 4 * (b * c->polys + q)) < c->poly_space)
                    return 1;
        if (box_gap(c->pad + 4 * a, c->pad + 4 * b) < c->li_space) return 1;
        if (c->held[a] && c->held[b] && box_gap(c->access + 4 * a, c->access + 4 * b) < c->m1_space) return 1;
    }
    return box_gap(c->licon + 4 * a, c->licon + 4 * b) < c->licon_space;
}

/* Options of depth d are first[d] .. first[d + 1] - 1. Writes each set, in
 * the order found, as depths option numbers into sets (room for max_sets)
 * and returns how many. A walk that passes max_visits stops and keeps the
 * sets found so far, as in Python. */

typedef struct {
    int64_t         depths;
    const int64_t  *first;
    const Contacts *contacts;
    int64_t        *sets;
    int64_t         found, max_sets;
    int64_t         visits, max_visits;
    int64_t        *chosen;
} Walk;

static int extend(Walk *walk, int64_t depth)
{
    if (depth == walk->depths) {
        for (int64_t d = 0; d < walk->depths; d++)
            walk->sets[walk->found * walk->depths + d] = walk->chosen[d];
        walk->found++;
        return walk->found < walk->max_sets;
    }
    for (int64_t option = walk->first[depth]; option < walk->first[depth + 1]; option++) {
        walk->visits++;
        if (walk->visits > walk->max_visits) return 0;
        int clashes = 0;
        for (int64_t d = 0; d < depth && !clashes; d++)
            clashes = clash(walk->contacts, walk->chosen[d], option);
        if (clashes) continue;
        walk->chosen[depth] = option;
        if (!extend(walk, depth + 1)) return 0;
    }
    return 1;
}

int64_t jorel_contact_sets(int64_t depths, const int64_t *first,
                           const int64_t *net, const int64_t *poly, int64_t polys,
                           const int64_t *licon, const int64_t *pad, const int64_t *access, const uint8_t *held,
                           int64_t poly_space, int64_t li_space, int64_t m1_space, int64_t licon_space,
                           int64_t max_sets, int64_t max_visits, int64_t *sets, int64_t *chosen)
{
    Contacts contacts = {net, poly, polys, licon, pad, access, held, poly_space, li_space, m1_space, licon_space};
    Walk walk = {depths, first, &contacts, sets, 0, max_sets, 0, max_visits, chosen};
    extend(&walk, 0);
    return walk.found;
}
